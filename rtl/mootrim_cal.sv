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

    // REGISTERS THAT TAKE THE DECISION
    typedef struct packed {
        logic [5:0] dac;
        logic [3:0] fine;
        logic [2:0] run;       // agreeing decisions since the last move, held at 7
        logic       previous;  // last tracking decision
        logic       track;
    } decided_t;

    logic [1:0] phase;
    logic [5:0] trial;     // one-hot bit under test
    logic       previous;
    logic [2:0] run;

    decided_t now;
    decided_t if_late;
    decided_t if_early;
    decided_t chosen;

    assign now = {dac, fine, run, previous, track};

    // NEXT STATE FOR ONE DECISION
    // Every register that it reads is an argument, because Icarus does not
    // re-evaluate a continuous assignment when a signal read only inside the
    // function changes.
    function automatic decided_t decide(input logic decision, input decided_t from,
                                        input logic [1:0] from_phase, input logic [5:0] from_trial,
                                        input logic from_locked);
        decided_t   next;
        logic       agree;
        logic       held;
        logic [3:0] counted;
        logic       up;
        logic       down;

        // DECISION COUNT
        agree   = (from.run != 3'd0) && (decision == from.previous);
        counted = decision ? ((from.fine == 4'd15) ? from.fine : from.fine + 4'd1)   // sub-step before any move
                           : ((from.fine == 4'd0)  ? from.fine : from.fine - 4'd1);

        // MOVES
        // A move needs eight agreeing decisions and the count at its end.
        // (n, 15) and (n + 1, 7) carry the same current, as do (n, 0) and
        // (n - 1, 8), so a move never steps the current and any balance can be
        // dithered on without a second move.
        held = agree && (from.run == 3'd7);
        up   = held && decision && (counted == 4'd15) && (from.dac != 6'd63);
        down = held && !decision && (counted == 4'd0) && (from.dac != 6'd0);

        next = from;
        case (from_phase)

            // The first decision is ignored because the off units' bottom
            // plates start at 0 V and load the replicas fully.
            DISCARD: ;

            // SUCCESSIVE APPROXIMATION
            // The last step puts the sub-step at 4, half a code above the
            // result, so tracking starts next to the balance.
            SEARCH: begin
                next.dac = (decision ? from.dac : (from.dac & ~from_trial)) | (from_trial >> 1);
                if (from_trial[0])
                    next.fine = 4'd4;
            end

            // TRACKING
            default: begin
                next.previous = decision;
                if (from_locked && decision != from.previous)
                    next.track = 1'b1;

                if (up) begin
                    next.dac  = from.dac + 6'd1;
                    next.fine = 4'd7;
                    next.run  = 3'd0;
                end else if (down) begin
                    next.dac  = from.dac - 6'd1;
                    next.fine = 4'd8;
                    next.run  = 3'd0;
                end else begin
                    next.fine = counted;
                    next.run  = agree ? (held ? from.run : from.run + 3'd1) : 3'd1;
                end
            end

        endcase
        decide = next;
    endfunction

    // DECISION SELECT
    // late settles about 1 ns before the capturing edge, so both next states
    // are formed from the registers alone and late only picks one of them.
    assign if_late  = decide(1'b1, now, phase, trial, locked);
    assign if_early = decide(1'b0, now, phase, trial, locked);

    mootrim_cal_select #(.WIDTH($bits(now))) select (
        .late           (late),
        .late_inverted  (~if_late),
        .early_inverted (~if_early),
        .chosen         (chosen)
    );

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
            {dac, fine, run, previous, track} <= chosen;

            case (phase)
                DISCARD: phase <= SEARCH;

                SEARCH: begin
                    trial <= trial >> 1;
                    if (trial[0])
                        phase <= TRACK;
                end

                default: locked <= 1'b1;
            endcase
        end
    end

endmodule

// Decision select, kept as its own module so that synthesis leaves late one gate from the flops.
(* keep_hierarchy *)
module mootrim_cal_select #(
    parameter int WIDTH = 1
) (
    input  logic             late,
    input  logic [WIDTH-1:0] late_inverted,
    input  logic [WIDTH-1:0] early_inverted,
    output logic [WIDTH-1:0] chosen
);

    // The candidates arrive inverted so that every bit maps to an inverting
    // mux, whose select path at the slow corner is about half as long as a
    // plain mux's.
    assign chosen = ~(late ? late_inverted : early_inverted);

endmodule
