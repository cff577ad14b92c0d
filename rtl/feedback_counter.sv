// Free-running Gray counters on both edges of fb/2, read through synchronisers.
module feedback_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,        // logic clock domain
    input  logic             rst_async_n,  // raw reset, released here on fb2
    input  logic             fb2,
    input  logic             sample,       // take a sample and open a window
    input  logic             close,        // with sample, also report the window's count
    output logic [WIDTH-1:0] count,        // half-cycles of fb2 in the last closed window
    output logic             count_valid
);

    function automatic logic [WIDTH-1:0] to_gray(input logic [WIDTH-1:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [WIDTH-1:0] from_gray(input logic [WIDTH-1:0] gray);
        logic [WIDTH-1:0] value;
        value[WIDTH-1] = gray[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            value[i] = value[i+1] ^ gray[i];
        return value;
    endfunction

    // FEEDBACK DOMAIN
    logic             fb_rst_n;
    logic [WIDTH-1:0] rise_binary, rise_gray;
    logic [WIDTH-1:0] fall_binary, fall_gray;

    reset_sync fb_reset (
        .clk        (fb2),
        .rst_n      (rst_async_n),
        .rst_sync_n (fb_rst_n)
    );

    always_ff @(posedge fb2 or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            rise_binary <= '0;
            rise_gray   <= '0;
        end else begin
            rise_binary <= rise_binary + 1'b1;
            rise_gray   <= to_gray(rise_binary + 1'b1);
        end
    end

    always_ff @(negedge fb2 or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fall_binary <= '0;
            fall_gray   <= '0;
        end else begin
            fall_binary <= fall_binary + 1'b1;
            fall_gray   <= to_gray(fall_binary + 1'b1);
        end
    end

    // LOGIC DOMAIN
    // Only the Gray registers cross, so a sample taken while a counter steps is one count
    // old or new, never torn. Their bits must reach the synchronisers with less than one
    // fb2 half-period of skew.
    logic [WIDTH-1:0] rise_synced, fall_synced;
    logic [WIDTH-1:0] rise_last, fall_last;
    logic [WIDTH-1:0] rise_now, fall_now;

    synchronizer #(.WIDTH(WIDTH)) rise_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (rise_gray),
        .q     (rise_synced)
    );

    synchronizer #(.WIDTH(WIDTH)) fall_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (fall_gray),
        .q     (fall_synced)
    );

    assign rise_now = from_gray(rise_synced);
    assign fall_now = from_gray(fall_synced);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rise_last   <= '0;
            fall_last   <= '0;
            count       <= '0;
            count_valid <= 1'b0;
        end else begin
            count_valid <= sample && close;
            if (sample) begin
                rise_last <= rise_now;
                fall_last <= fall_now;
                if (close)
                    count <= (rise_now - rise_last) + (fall_now - fall_last);
            end
        end
    end

endmodule
