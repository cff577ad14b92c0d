// Start-up sequencer from bias enable to tracking.
module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       manual,
    input  logic [3:0] manual_band,
    input  logic       relock,
    input  logic [3:0] search_band,
    input  logic       search_done,
    output logic       en_bias,
    output logic       en_vco,
    output logic       preset,
    output logic       en_pump,
    output logic       search_start,
    output logic       searching,
    output logic       track,
    output logic       cal_done,
    output logic [3:0] band
);

    localparam int BIAS_CYCLES   = 16;  // bias start-up, 0.32 us
    localparam int START_CYCLES  = 4;   // oscillator swing before the first window
    localparam int SETTLE_CYCLES = 5;   // final band and preset before the pump starts

    typedef enum logic [2:0] {OFF, BIAS, START, SEARCH, SETTLE, TRACK} state_t;

    state_t     state;
    logic [4:0] timer;
    logic [3:0] band_held;

    assign searching = state == SEARCH;

    // ANALOG CONTROLS
    // Every control leaves a flop, so no decode glitch reaches the bias, the pump or the bank.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_bias <= 1'b0;
            en_vco  <= 1'b0;
            preset  <= 1'b0;
            en_pump <= 1'b0;
            track   <= 1'b0;
            band    <= 4'd8;
        end else begin
            en_bias <= state != OFF;
            en_vco  <= state == START || state == SEARCH || state == SETTLE || state == TRACK;
            preset  <= state == START || state == SEARCH || state == SETTLE;
            en_pump <= state == TRACK;
            track   <= state == TRACK;
            band    <= (state == SEARCH) ? search_band : band_held;
        end
    end

    // STATES

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= OFF;
            timer        <= '0;
            band_held    <= 4'd8;
            search_start <= 1'b0;
            cal_done     <= 1'b0;
        end else begin
            search_start <= 1'b0;

            if (!enable) begin
                state    <= OFF;
                timer    <= '0;
                cal_done <= 1'b0;
            end else if (relock && state != OFF && state != BIAS) begin
                state    <= START;
                timer    <= '0;
                cal_done <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        state <= BIAS;
                        timer <= '0;
                    end

                    BIAS:
                        if (timer == BIAS_CYCLES - 1) begin
                            state <= START;
                            timer <= '0;
                        end else
                            timer <= timer + 1'b1;

                    START:
                        if (timer == START_CYCLES - 1) begin
                            timer      <= '0;
                            if (manual) begin
                                band_held <= manual_band;
                                state     <= SETTLE;
                            end else begin
                                band_held    <= 4'd8;
                                search_start <= 1'b1;
                                state        <= SEARCH;
                            end
                        end else
                            timer <= timer + 1'b1;

                    SEARCH:
                        if (search_done) begin
                            band_held <= search_band;
                            state     <= SETTLE;
                        end

                    SETTLE:
                        if (timer == SETTLE_CYCLES - 1) begin
                            timer    <= '0;
                            cal_done <= 1'b1;
                            state    <= TRACK;
                        end else
                            timer <= timer + 1'b1;

                    TRACK: ;

                    default: state <= OFF;
                endcase
            end
        end
    end

endmodule
