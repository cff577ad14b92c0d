// Binary oscillator band search on counts of fb/2 half-cycles.
module band_search #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             run,
    input  logic [WIDTH-1:0] count,
    input  logic             count_valid,
    output logic             sample,
    output logic             close,
    output logic [3:0]       band,
    output logic             done
);

    localparam int TARGET         = 256;  // half-cycles of fb/2 in 256 reference cycles
    localparam int WINDOW_CYCLES  = 64;
    localparam int SETTLE_CYCLES  = 5;

    typedef enum logic [2:0] {IDLE, SETTLE, MEASURE, RESULT, CHOOSE} state_t;

    state_t           state;
    logic [6:0]       timer;
    logic [1:0]       bit_index;
    logic [3:0]       result;
    logic             have_low, have_high;
    logic [WIDTH-1:0] count_first;  // band 8
    logic [WIDTH-1:0] count_low;    // last band found too slow
    logic [WIDTH-1:0] count_high;   // last band found fast enough

    function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] value);
        return (value >= TARGET) ? value - TARGET : TARGET - value;
    endfunction

    // Four windows never measure band 0. When band 1 is still fast, band 0's count is taken as
    // c1 less the mean step (c8 - c1) / 7, and band 0 wins when c1 is more than half that step
    // over the target, which is 14 (c1 - target) > c8 - c1 in whole numbers.
    localparam int WIDE = WIDTH + 6;

    logic signed [WIDE-1:0] over_target, mean_steps;
    logic                   band_zero;

    assign over_target = $signed({{6{1'b0}}, count_high}) - TARGET;
    assign mean_steps  = $signed({{6{1'b0}}, count_first}) - $signed({{6{1'b0}}, count_high});
    assign band_zero   = 14 * over_target > mean_steps;

    logic       slow;
    logic [3:0] kept;

    assign slow = count < TARGET;
    assign kept = slow ? band : result;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            bit_index   <= '0;
            result      <= '0;
            have_low    <= 1'b0;
            have_high   <= 1'b0;
            count_first <= '0;
            count_low   <= '0;
            count_high  <= '0;
            band        <= 4'd8;
            sample      <= 1'b0;
            close       <= 1'b0;
            done        <= 1'b0;
        end else begin
            sample <= 1'b0;
            close  <= 1'b0;
            done   <= 1'b0;

            if (!run) begin
                state <= IDLE;
            end else if (start) begin
                state     <= SETTLE;
                timer     <= '0;
                bit_index <= 2'd3;
                result    <= '0;
                have_low  <= 1'b0;
                have_high <= 1'b0;
                band      <= 4'd8;
            end else begin
                case (state)
                    IDLE: ;

                    SETTLE:
                        if (timer == SETTLE_CYCLES - 1) begin
                            timer  <= '0;
                            sample <= 1'b1;
                            state  <= MEASURE;
                        end else
                            timer <= timer + 1'b1;

                    MEASURE:
                        if (timer == WINDOW_CYCLES - 1) begin
                            timer  <= '0;
                            sample <= 1'b1;
                            close  <= 1'b1;
                            state  <= RESULT;
                        end else
                            timer <= timer + 1'b1;

                    RESULT:
                        if (count_valid) begin
                            if (bit_index == 3)
                                count_first <= count;
                            if (slow) begin
                                count_low <= count;
                                have_low  <= 1'b1;
                            end else begin
                                count_high <= count;
                                have_high  <= 1'b1;
                            end
                            result <= kept;

                            if (bit_index != 0) begin
                                bit_index <= bit_index - 1'b1;
                                band      <= kept | (4'd1 << (bit_index - 1'b1));
                                state     <= SETTLE;
                            end else
                                state <= CHOOSE;
                        end

                    // CHOOSE THE NEARER NEIGHBOUR
                    CHOOSE: begin
                        if (!have_high)
                            band <= 4'd15;
                        else if (!have_low)
                            band <= band_zero ? 4'd0 : 4'd1;
                        else if (distance(count_high) < distance(count_low))
                            band <= result + 1'b1;
                        else
                            band <= result;
                        done  <= 1'b1;
                        state <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
