// Reset test: every output of chivel_logic must be known from reset on.
`timescale 1ns / 1ps

module reset_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        fb2 = 1'b0;
    logic        wide = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [3:0]  paddr = 4'd0;
    logic [31:0] pwdata = 32'd0;

    logic        clear, en_bias, en_vco, preset, en_pump, rate, locked, pready, pslverr;
    logic [3:0]  band;
    logic [31:0] prdata;

    chivel_logic dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .fb2     (fb2),
        .wide    (wide),
        .clear   (clear),
        .en_bias (en_bias),
        .en_vco  (en_vco),
        .preset  (preset),
        .en_pump (en_pump),
        .band    (band),
        .rate    (rate),
        .locked  (locked),
        .psel    (psel),
        .penable (penable),
        .pwrite  (pwrite),
        .paddr   (paddr),
        .pwdata  (pwdata),
        .prdata  (prdata),
        .pready  (pready),
        .pslverr (pslverr)
    );

    always #10 clk = ~clk;

    // OUTPUT CHECK
    localparam int OUTPUTS = 11;
    logic [OUTPUTS-1:0] unknown = '0;
    int checks = 0;

    task automatic check();
        logic [OUTPUTS-1:0] now;
        now = {$isunknown(clear), $isunknown(en_bias), $isunknown(en_vco), $isunknown(preset),
               $isunknown(en_pump), $isunknown(band), $isunknown(rate), $isunknown(locked),
               $isunknown(prdata), $isunknown(pready), $isunknown(pslverr)};
        unknown = unknown | now;
        checks++;
    endtask

    task automatic read(input logic [3:0] address);
        @(negedge clk);
        psel = 1'b1;
        paddr = address;
        @(negedge clk);
        penable = 1'b1;
        #1 check();
        @(negedge clk);
        psel = 1'b0;
        penable = 1'b0;
    endtask

    // The oscillator is not running during reset, so fb2 is held low until en_vco.
    always @(posedge clk)
        if (en_vco === 1'b1)
            fb2 <= #5 ~fb2;

    // Reset falls from unknown, as at power-up, so that its edge reaches every flop.
    initial begin
        #0.1 rst_n = 1'b0;
        #1 check();
        repeat (4) @(posedge clk) #1 check();
        #3 rst_n = 1'b1;
        repeat (60) @(posedge clk) #1 check();
        for (int address = 0; address < 16; address += 4)
            read(address[3:0]);
        #2 rst_n = 1'b0;
        #1 check();
        repeat (4) @(posedge clk) #1 check();

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
