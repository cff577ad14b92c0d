// Lock, loss-of-lock and calibration-failure detection after the preset is released.
module lock_detect #(
    parameter int WIDTH = 10
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,          // pump enabled, preset released
    input  logic              wide,         // phase_monitor flag, synchronised
    input  logic [WIDTH-1:0]  count,
    input  logic              count_valid,
    output logic              sample,
    output logic              close,
    output logic              locked,
    output logic              lol,
    output logic              cal_fail,
    output logic signed [7:0] slip
);

    localparam int TARGET          = 64;  // half-cycles of fb/2 in 64 reference cycles
    localparam int WINDOW_CYCLES   = 16;
    localparam int QUIET_CYCLES    = 16;
    localparam int BUSY_CYCLES     = 16;
    localparam int WINDOWS_ALLOWED = 10;
    localparam int SLIP_LIMIT      = 2;

    logic             started;
    logic [5:0]       window_timer;
    logic [3:0]       windows;
    logic [4:0]       quiet;
    logic [4:0]       busy;
    logic             count_good;

    logic signed [WIDTH+1:0] error;
    logic signed [WIDTH+1:0] slip_sum;
    logic signed [7:0]       slip_next;

    assign error    = $signed({2'b00, count}) - TARGET;
    assign slip_sum = error + slip;
    assign slip_next = (slip_sum > 127) ? 8'sd127 : (slip_sum < -127) ? -8'sd127 : slip_sum[7:0];

    // WINDOWS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started      <= 1'b0;
            window_timer <= '0;
            sample       <= 1'b0;
            close        <= 1'b0;
        end else if (!run) begin
            started      <= 1'b0;
            window_timer <= '0;
            sample       <= 1'b0;
            close        <= 1'b0;
        end else begin
            started <= 1'b1;
            sample  <= 1'b0;
            close   <= 1'b0;
            if (!started) begin
                sample <= 1'b1;
            end else if (window_timer == WINDOW_CYCLES - 1) begin
                window_timer <= '0;
                sample       <= 1'b1;
                close        <= 1'b1;
            end else
                window_timer <= window_timer + 1'b1;
        end
    end

    // MONITOR HISTORY
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet <= '0;
            busy  <= '0;
        end else if (!run) begin
            quiet <= '0;
            busy  <= '0;
        end else if (wide) begin
            quiet <= '0;
            if (busy != BUSY_CYCLES)
                busy <= busy + 1'b1;
        end else begin
            busy <= '0;
            if (quiet != QUIET_CYCLES)
                quiet <= quiet + 1'b1;
        end
    end

    // LOCK STATE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            windows    <= '0;
            count_good <= 1'b0;
            locked     <= 1'b0;
            lol        <= 1'b0;
            cal_fail   <= 1'b0;
            slip       <= '0;
        end else if (!run) begin
            windows    <= '0;
            count_good <= 1'b0;
            locked     <= 1'b0;
            lol        <= 1'b0;
            cal_fail   <= 1'b0;
            slip       <= '0;
        end else begin
            if (count_valid) begin
                count_good <= (error >= -1) && (error <= 1);
                if (windows != WINDOWS_ALLOWED)
                    windows <= windows + 1'b1;
            end

            if (!locked && !lol && !cal_fail) begin
                if (quiet == QUIET_CYCLES && count_good) begin
                    locked <= 1'b1;
                    slip   <= '0;
                end else if (windows == WINDOWS_ALLOWED)
                    cal_fail <= 1'b1;
            end

            if (locked) begin
                if (count_valid) begin
                    slip <= slip_next;
                    if (slip_next >= SLIP_LIMIT || slip_next <= -SLIP_LIMIT) begin
                        locked <= 1'b0;
                        lol    <= 1'b1;
                    end
                end
                if (busy == BUSY_CYCLES) begin
                    locked <= 1'b0;
                    lol    <= 1'b1;
                end
            end
        end
    end

endmodule
