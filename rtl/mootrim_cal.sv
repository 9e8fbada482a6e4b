// Calibration logic for the delay line: six-step search of the DAC code, then tracking with a sub-step count.
module mootrim_cal (
    input  logic       cal_clk,
    input  logic       rst_n,
    input  logic       late,
    output logic [5:0] dac,
    output logic [3:0] fine,
    output logic       locked,
    output logic       track
);

    // PHASES
    localparam logic [1:0] DISCARD = 2'd0;
    localparam logic [1:0] SEARCH  = 2'd1;
    localparam logic [1:0] TRACK   = 2'd2;

    logic [1:0] phase;
    logic [5:0] trial;     // one-hot bit under test
    logic       previous;  // last tracking decision
    logic [2:0] run;       // agreeing decisions since the last move, held at 7

    logic       agree;
    logic       held;
    logic [3:0] counted;
    logic       up;
    logic       down;

    // DECISION COUNT
    assign agree   = (run != 3'd0) && (late == previous);
    assign counted = late ? ((fine == 4'd15) ? fine : fine + 4'd1)   // sub-step before any move
                          : ((fine == 4'd0)  ? fine : fine - 4'd1);

    // MOVES
    // A move needs eight agreeing decisions and the count at its end.
    // (n, 15) and (n + 1, 7) carry the same current, as do (n, 0) and
    // (n - 1, 8), so a move never steps the current and any balance can be
    // dithered on without a second move.
    assign held = agree && (run == 3'd7);
    assign up   = held && late && (counted == 4'd15) && (dac != 6'd63);
    assign down = held && !late && (counted == 4'd0) && (dac != 6'd0);

    // Reset is released while the launch block still holds cal_clk low, so
    // the asynchronous release never races a clock edge.
    always_ff @(posedge cal_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= DISCARD;
            dac      <= 6'd32;
            trial    <= 6'b100000;
            previous <= 1'b0;
            run      <= 3'd0;
            fine     <= 4'd0;
            locked   <= 1'b0;
            track    <= 1'b0;
        end else begin
            case (phase)

                // The first decision is ignored because the off units' bottom
                // plates start at 0 V and load the replicas fully.
                DISCARD: phase <= SEARCH;

                // SUCCESSIVE APPROXIMATION
                // The last step puts the sub-step at 4, half a code above the
                // result, so tracking starts next to the balance.
                SEARCH: begin
                    dac   <= (late ? dac : (dac & ~trial)) | (trial >> 1);
                    trial <= trial >> 1;
                    if (trial[0]) begin
                        fine  <= 4'd4;
                        phase <= TRACK;
                    end
                end

                // TRACKING
                default: begin
                    locked   <= 1'b1;
                    previous <= late;
                    if (locked && late != previous)
                        track <= 1'b1;

                    if (up) begin
                        dac  <= dac + 6'd1;
                        fine <= 4'd7;
                        run  <= 3'd0;
                    end else if (down) begin
                        dac  <= dac - 6'd1;
                        fine <= 4'd8;
                        run  <= 3'd0;
                    end else begin
                        fine <= counted;
                        run  <= agree ? (held ? run : run + 3'd1) : 3'd1;
                    end
                end

            endcase
        end
    end

endmodule
