// Chivel PLL logic on the ref/4 clock: sequencer, band search, lock detect and registers.
module chivel_logic (
    input  logic        clk,      // ref/4, 50 MHz
    input  logic        rst_n,
    input  logic        fb2,      // feedback /2, 100 MHz in lock
    input  logic        wide,     // phase_monitor flag
    output logic        clear,    // phase_monitor reset, from after the rising edge to the falling edge
    output logic        en_bias,
    output logic        en_vco,
    output logic        preset,
    output logic        en_pump,
    output logic [3:0]  band,
    output logic        rate,
    output logic        locked,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr
);

    localparam int WIDTH = 10;

    logic             rst_sync_n;
    logic             wide_synced;
    logic             enable, manual, relock;
    logic [3:0]       manual_band, search_band;
    logic             search_start, searching, search_done, track, cal_done;
    logic             search_sample, search_close, detect_sample, detect_close;
    logic [WIDTH-1:0] count;
    logic             count_valid;
    logic             lol, cal_fail;
    logic signed [7:0] slip;
    logic             clear_rise, clear_fall;

    // RESET AND MONITOR
    reset_sync logic_reset (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    synchronizer wide_sync (
        .clk   (clk),
        .rst_n (rst_sync_n),
        .d     (wide),
        .q     (wide_synced)
    );

    // clear is launched by flops a clock-to-Q after the edge that samples wide, and ends at the
    // falling edge. A clear gated from clk can empty the flag before the synchroniser takes it.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            clear_rise <= 1'b0;
        else
            clear_rise <= !clear_rise;
    end

    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            clear_fall <= 1'b0;
        else
            clear_fall <= clear_rise;
    end

    assign clear = clear_rise ^ clear_fall;

    // CONTROL
    apb_registers #(.WIDTH(WIDTH)) registers (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .pready      (pready),
        .pslverr     (pslverr),
        .enable      (enable),
        .manual      (manual),
        .manual_band (manual_band),
        .relock      (relock),
        .rate        (rate),
        .locked      (locked),
        .lol         (lol),
        .cal_done    (cal_done),
        .cal_fail    (cal_fail),
        .band        (band),
        .count       (count),
        .slip        (slip)
    );

    sequencer control (
        .clk          (clk),
        .rst_n        (rst_sync_n),
        .enable       (enable),
        .manual       (manual),
        .manual_band  (manual_band),
        .relock       (relock),
        .search_band  (search_band),
        .search_done  (search_done),
        .en_bias      (en_bias),
        .en_vco       (en_vco),
        .preset       (preset),
        .en_pump      (en_pump),
        .search_start (search_start),
        .searching    (searching),
        .track        (track),
        .cal_done     (cal_done),
        .band         (band)
    );

    // MEASUREMENT
    feedback_counter #(.WIDTH(WIDTH)) counter (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .rst_async_n (rst_n),
        .fb2         (fb2),
        .sample      (search_sample | detect_sample),
        .close       (search_close | detect_close),
        .count       (count),
        .count_valid (count_valid)
    );

    band_search #(.WIDTH(WIDTH)) search (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .start       (search_start),
        .run         (searching),
        .count       (count),
        .count_valid (count_valid),
        .sample      (search_sample),
        .close       (search_close),
        .band        (search_band),
        .done        (search_done)
    );

    lock_detect #(.WIDTH(WIDTH)) detector (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .run         (track),
        .wide        (wide_synced),
        .count       (count),
        .count_valid (count_valid),
        .sample      (detect_sample),
        .close       (detect_close),
        .locked      (locked),
        .lol         (lol),
        .cal_fail    (cal_fail),
        .slip        (slip)
    );

endmodule
