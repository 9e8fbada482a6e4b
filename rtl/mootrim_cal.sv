// Calibration logic for the delay line: six-step search of the DAC code, then tracking with a sub-step count.
module mootrim_cal (
    input  logic       cal_clk,
    input  logic       rst_n,
    input  logic       late,
    output logic [5:0] dac,
    output logic [2:0] fine,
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
    logic [2:0] run;       // agreeing decisions since the last move

    logic agree;
    logic move;
    logic top;
    logic bottom;

    assign agree  = (run != 3'd0) && (late == previous);
    assign move   = agree && (run == 3'd7);
    assign top    = (dac == 6'd63);
    assign bottom = (dac == 6'd0);

    // Reset is released while the launch block still holds cal_clk low, so
    // the asynchronous release never races a clock edge.
    always_ff @(posedge cal_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= DISCARD;
            dac      <= 6'd32;
            trial    <= 6'b100000;
            previous <= 1'b0;
            run      <= 3'd0;
            fine     <= 3'd0;
            locked   <= 1'b0;
            track    <= 1'b0;
        end else begin
            case (phase)

                // The first decision is ignored because the off units' bottom
                // plates start at 0 V and load the replicas fully.
                DISCARD: phase <= SEARCH;

                // SUCCESSIVE APPROXIMATION
                // The last step puts the sub-step at mid-scale, half a code
                // above the result, so tracking starts next to the balance.
                SEARCH: begin
                    dac   <= (late ? dac : (dac & ~trial)) | (trial >> 1);
                    trial <= trial >> 1;
                    if (trial[0]) begin
                        fine  <= 3'd4;
                        phase <= TRACK;
                    end
                end

                // TRACKING
                // Eight agreeing decisions always find the sub-step at its end,
                // so a move hands over to the other end of the next code and
                // the current steps by one sub-step.
                default: begin
                    locked   <= 1'b1;
                    previous <= late;
                    if (locked && late != previous)
                        track <= 1'b1;

                    if (move) begin
                        run <= 3'd0;
                        if (late && !top) begin
                            dac  <= dac + 6'd1;
                            fine <= 3'd0;
                        end else if (!late && !bottom) begin
                            dac  <= dac - 6'd1;
                            fine <= 3'd7;
                        end
                    end else begin
                        run <= agree ? run + 3'd1 : 3'd1;
                        if (late && fine != 3'd7)
                            fine <= fine + 3'd1;
                        else if (!late && fine != 3'd0)
                            fine <= fine - 3'd1;
                    end
                end

            endcase
        end
    end

endmodule
