// APB3 control and status registers on the logic clock.
module apb_registers #(
    parameter int WIDTH = 10
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              psel,
    input  logic              penable,
    input  logic              pwrite,
    input  logic [3:0]        paddr,
    input  logic [31:0]       pwdata,
    output logic [31:0]       prdata,
    output logic              pready,
    output logic              pslverr,
    output logic              enable,
    output logic              manual,
    output logic [3:0]        manual_band,
    output logic              relock,
    output logic              rate,
    input  logic              locked,
    input  logic              lol,
    input  logic              cal_done,
    input  logic              cal_fail,
    input  logic [3:0]        band,
    input  logic [WIDTH-1:0]  count,
    input  logic signed [7:0] slip
);

    localparam logic [1:0] CTRL   = 2'd0;
    localparam logic [1:0] STATUS = 2'd1;
    localparam logic [1:0] COUNT  = 2'd2;
    localparam logic [1:0] SLIP   = 2'd3;

    logic       write;
    logic [1:0] index;
    logic       slip_sign;

    assign pready    = 1'b1;
    assign pslverr   = 1'b0;
    assign write     = psel && penable && pwrite;
    assign index     = paddr[3:2];
    assign slip_sign = slip[7];

    // CTRL
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b1;
            manual      <= 1'b0;
            manual_band <= '0;
            relock      <= 1'b0;
            rate        <= 1'b0;
        end else begin
            relock <= 1'b0;
            if (write && index == CTRL) begin
                enable      <= pwdata[0];
                manual      <= pwdata[1];
                manual_band <= pwdata[7:4];
                relock      <= pwdata[8];
                rate        <= pwdata[9];
            end
        end
    end

    // READ
    always_comb begin
        prdata = '0;
        if (psel && !pwrite) begin
            case (index)
                CTRL:    prdata = {22'd0, rate, 1'b0, manual_band, 2'd0, manual, enable};
                STATUS:  prdata = {24'd0, band, cal_fail, cal_done, lol, locked};
                COUNT:   prdata = {{(32 - WIDTH){1'b0}}, count};
                SLIP:    prdata = {{24{slip_sign}}, slip};
                default: prdata = '0;
            endcase
        end
    end

endmodule
