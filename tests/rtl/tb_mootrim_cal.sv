// Self-checking testbench for the calibration logic.
`timescale 1ns / 1ps

module tb_mootrim_cal;

    logic       cal_clk = 1'b0;
    logic       rst_n;              // unknown until the first reset, like a supply ramp
    logic       late    = 1'bx;
    logic [5:0] dac;
    logic [3:0] fine;
    logic       locked;
    logic       track;

    int passed   = 0;
    int failed   = 0;
    int unknowns = 0;

    int balances[9] = '{0, 1, 31, 32, 33, 45, 62, 63, 64};
    int pairs[5]    = '{0, 31, 40, 62, 63};    // codes n of the balances between n and n + 1

    mootrim_cal dut (
        .cal_clk (cal_clk),
        .rst_n   (rst_n),
        .late    (late),
        .dac     (dac),
        .fine    (fine),
        .locked  (locked),
        .track   (track)
    );

    // Current in sub-steps
    function automatic int level();
        return 8 * int'(dac) + int'(fine);
    endfunction

    // CHECKS
    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s (dac=%0d fine=%0d locked=%b track=%b)",
                     $time, what, dac, fine, locked, track);
        end
    endtask

    task automatic check_known(input string where);
        if (^{dac, fine, locked, track} === 1'bx) begin
            unknowns++;
            failed++;
            $display("FAIL at %0t: unknown output bit %s (dac=%b fine=%b locked=%b track=%b)",
                     $time, where, dac, fine, locked, track);
        end
    endtask

    task automatic check_state(input int code, input int sub, input string what);
        check(dac == 6'(code) && fine == 4'(sub),
              $sformatf("%s: expected code %0d sub-step %0d", what, code, sub));
    endtask

    // STIMULUS
    // One measurement is eight 2 ns periods, with cal_clk high for four of them.
    task automatic reset();
        late  = 1'bx;
        rst_n = 1'b0;
        #5;
        check_known("in reset");
        check(dac == 6'd32 && fine == 4'd0 && !locked && !track,
              "reset state is code 32, sub-step 0, unlocked, filter off");
        rst_n = 1'b1;
        #3;
        check_known("after release");
    endtask

    task automatic decide(input logic value);
        late = value;
        #4 cal_clk = 1'b1;
        #1 check_known("after cal_clk");
        #7 cal_clk = 1'b0;
        #4;
    endtask

    task automatic repeat_decision(input logic value, input int count);
        repeat (count) decide(value);
    endtask

    // Balance b means late is 1 while the code is below b, so the search ends
    // at the highest code that still reads late, which is b - 1.
    function automatic logic [5:0] expected_code(input int balance);
        return (balance == 0) ? 6'd0 : 6'(balance - 1);
    endfunction

    task automatic search(input int balance, input logic first);
        reset();
        decide(first);
        check(dac == 6'd32 && fine == 4'd0, "first decision leaves code 32");
        repeat (5) begin
            decide(dac < balance);
            check(!locked, "not locked during the search");
            check(fine == 4'd0, "sub-step held at 0 during the search");
        end
        decide(dac < balance);
        check(!locked, "not locked right after the last search step");
        check(fine == 4'd4, "last search step sets the sub-step to 4");
        check(!track, "filter off during the search");
    endtask

    // Search, then the lock measurement, which is late.
    task automatic calibrate(input int balance);
        search(balance, !(32 < balance));
        check(dac == expected_code(balance), $sformatf("search result for balance %0d", balance));
        decide(1'b1);
        check(locked, "locked one measurement after the last step");
    endtask

    // CLOSED LOOP
    // The arbiter reads late while the current, in sub-steps, is below the
    // balance. The search sees the balance `offset` sub-steps away from where
    // tracking sees it. Every decision must move the current by one sub-step
    // at most, and the last `quiet` decisions must hold the code, dither fine0
    // and stay on the two levels around the balance.
    task automatic closed_loop(input real balance, input int offset, input int count, input int quiet);
        int   low;
        int   high;
        int   last;
        int   jumps;
        int   strays;
        int   moves;
        int   last_move;
        bit   reversed;
        bit   track_ok;
        bit   seen_low;
        bit   seen_high;
        logic previous;
        high = (balance < 0.0) ? 0 : ((balance > 519.0) ? 519 : $ceil(balance));
        low  = (high > 0 && balance <= 519.0) ? high - 1 : high;
        reset();
        decide(1'b0);
        repeat (6) decide(real'(level()) < balance - offset);
        check(dac == ((balance - offset < 0.0) ? 6'd0
                      : ((balance - offset > 504.0) ? 6'd63 : 6'(int'($floor((balance - offset) / 8.0))))),
              $sformatf("search result for balance %0.1f sub-steps", balance - offset));
        last      = level();
        jumps     = 0;
        strays    = 0;
        moves     = 0;
        last_move = -1;
        reversed  = 1'b0;
        track_ok  = 1'b1;
        seen_low  = 1'b0;
        seen_high = 1'b0;
        for (int k = 0; k < count; k++) begin
            logic       decision;
            logic [5:0] code;
            decision = real'(level()) < balance;
            if (k > 0 && decision != previous)
                reversed = 1'b1;
            previous = decision;
            code = dac;
            decide(decision);
            if (level() - last > 1 || last - level() > 1)
                jumps++;
            if (dac != code) begin
                moves++;
                last_move = k;
            end
            if (k >= count - quiet) begin
                if (level() != low && level() != high)
                    strays++;
                if (fine[0])
                    seen_high = 1'b1;
                else
                    seen_low = 1'b1;
            end
            if (track != reversed)
                track_ok = 1'b0;
            last = level();
        end
        check(locked, "closed loop locks");
        check(jumps == 0, $sformatf("current moves by one sub-step at most, balance %0.1f", balance));
        check(last_move < count - quiet,
              $sformatf("code holds over the last %0d decisions, balance %0.1f, %0d moves, last at %0d",
                        quiet, balance, moves, last_move));
        check(strays == 0, $sformatf("levels %0d and %0d only at the end, balance %0.1f", low, high, balance));
        if (low != high)
            check(seen_low && seen_high, $sformatf("fine0 dithers, balance %0.1f", balance));
        check(track_ok, $sformatf("filter enable follows the first reversal, balance %0.1f", balance));
    endtask

    // REFERENCE MODEL
    // Written on the current in sub-steps: a move re-encodes the count that
    // reached the end of the sub-step, so the level itself never jumps.
    int model_dac;
    int model_fine;
    int model_run;
    int model_previous;

    task automatic model_track(input logic value);
        int counted;
        bit agree;
        counted = value ? ((model_fine < 15) ? model_fine + 1 : 15) : ((model_fine > 0) ? model_fine - 1 : 0);
        agree   = model_run > 0 && model_previous == int'(value);
        if (agree && model_run >= 7 && value && counted == 15 && model_dac < 63) begin
            model_dac += 1;
            model_fine = counted - 8;
            model_run  = 0;
        end else if (agree && model_run >= 7 && !value && counted == 0 && model_dac > 0) begin
            model_dac -= 1;
            model_fine = counted + 8;
            model_run  = 0;
        end else begin
            model_fine = counted;
            model_run  = agree ? ((model_run < 7) ? model_run + 1 : 7) : 1;
        end
        model_previous = int'(value);
    endtask

    // CASES
    initial begin
        int held;

        // Reset with an unknown decision input
        reset();

        // First decision is discarded
        search(40, 1'b0);
        check(dac == 6'd39, "discarded 0 at the first edge, balance 40 ends at 39");
        search(20, 1'b1);
        check(dac == 6'd19, "discarded 1 at the first edge, balance 20 ends at 19");

        // Search results across the range and from both ends
        foreach (balances[i]) begin
            search(balances[i], 1'b0);
            check(dac == expected_code(balances[i]),
                  $sformatf("search result %0d for balance %0d", dac, balances[i]));
        end

        // Lock timing
        search(45, 1'b1);
        check(!locked, "not locked right after the sixth step");
        decide(1'b0);
        check(locked, "locked one cal_clk after the sixth step");
        check_state(44, 3, "lock decision counts the sub-step down");
        check(!track, "no filter at the lock decision");

        // Sub-step count up and down without a move
        calibrate(45);
        check_state(44, 5, "lock decision counts the sub-step up");
        decide(1'b0);
        check_state(44, 4, "sub-step counts down");
        check(track, "filter on at the first reversal");
        decide(1'b0);
        check_state(44, 3, "sub-step counts down again");
        repeat_decision(1'b1, 3);
        check_state(44, 6, "sub-step counts up three");
        check(track, "filter stays on");

        // Four bits: counts through 7 and 8 without a move
        calibrate(45);
        repeat_decision(1'b1, 2);
        check_state(44, 7, "sub-step reaches 7");
        decide(1'b1);
        check_state(44, 8, "sub-step counts past 7 into its fourth bit");
        repeat_decision(1'b1, 4);
        check_state(44, 12, "eight agreeing decisions, sub-step not at its end, no move");
        check(!track, "no filter while decisions agree");

        // Move up once the sub-step reaches 15
        decide(1'b1);
        check_state(44, 13, "ninth agreeing decision counts on");
        decide(1'b1);
        check_state(44, 14, "tenth agreeing decision counts on");
        held = level();
        decide(1'b1);
        check_state(45, 7, "count reaching 15 after eight agreeing decisions moves up, 15 to 7");
        check(level() == held + 1, "move up steps the current by one sub-step");

        // Next move after eight agreeing decisions and not seven
        repeat_decision(1'b1, 7);
        check_state(45, 14, "seven agreeing decisions after a move, no move");
        held = level();
        decide(1'b1);
        check_state(46, 7, "eighth agreeing decision after a move moves up");
        check(level() == held + 1, "second move up steps by one sub-step");
        check(!track, "no filter after moves in one direction");

        // Move down with a disagreeing decision inside the run
        decide(1'b0);
        check(track, "filter on at the first reversal after moves");
        check_state(46, 6, "reversal counts down");
        repeat_decision(1'b0, 5);
        check_state(46, 1, "six agreeing early decisions");
        decide(1'b1);
        check_state(46, 2, "disagreeing decision counts up");
        repeat_decision(1'b0, 6);
        check_state(46, 0, "sub-step saturates at 0");
        decide(1'b0);
        check_state(46, 0, "no move after 7 agreeing early decisions, disagreement restarted the run");
        held = level();
        decide(1'b0);
        check_state(45, 8, "eighth agreeing early decision moves down, 0 to 8");
        check(level() == held, "move down with a saturated count keeps the current");
        check(track, "filter stays on through a move");
        repeat_decision(1'b0, 7);
        check_state(45, 1, "seven agreeing decisions after a move down, no move");
        held = level();
        decide(1'b0);
        check_state(44, 8, "eighth agreeing decision after a move moves down");
        check(level() == held - 1, "move down steps by one sub-step");

        // Saturation at the top
        calibrate(64);
        check(dac == 6'd63, "balance above the range locks at 63");
        repeat_decision(1'b1, 24);
        check_state(63, 15, "saturates at code 63, sub-step 15");
        check(!track, "no reversal at the top");
        repeat_decision(1'b0, 14);
        check_state(63, 1, "fourteen early decisions count down from 15");
        decide(1'b0);
        check_state(62, 8, "leaves 63 when the count reaches 0");

        // Saturation at the bottom
        search(0, 1'b0);
        check(dac == 6'd0, "balance 0 locks at 0");
        repeat_decision(1'b0, 24);
        check_state(0, 0, "saturates at code 0, sub-step 0");
        check(!track, "no reversal at the bottom");
        repeat_decision(1'b1, 14);
        check_state(0, 14, "fourteen late decisions count up from 0");
        decide(1'b1);
        check_state(1, 7, "leaves 0 when the count reaches 15");

        // Closed loop at every sub-step position between two codes, from the
        // search and from two codes on either side
        foreach (pairs[i]) begin
            for (int position = 0; position < 8; position++) begin
                closed_loop(8.0 * pairs[i] + position + 0.5, 0, 60, 50);
                if (pairs[i] >= 2)
                    closed_loop(8.0 * pairs[i] + position + 0.5, 16, 100, 40);
                if (pairs[i] <= 61)
                    closed_loop(8.0 * pairs[i] + position + 0.5, -16, 100, 40);
            end
        end

        // The old limit cycle: between (n, 7) and (n + 1, 0), approached from
        // one code above and one code below
        closed_loop(40 * 8 + 7.5, 8, 120, 60);
        closed_loop(40 * 8 + 7.5, -8, 120, 60);
        closed_loop(40 * 8 + 7.5, 3, 120, 60);
        closed_loop(40 * 8 + 7.5, -3, 120, 60);

        // Balances at and beyond the ends of the DAC
        closed_loop(-3.0, 0, 60, 40);
        closed_loop(0.0, 0, 60, 40);
        closed_loop(519.0, 0, 60, 40);
        closed_loop(600.0, 0, 60, 40);
        check_state(63, 15, "balance above the range ends at 63/15");

        // Random runs of decisions against the reference model
        calibrate(32);
        begin
            int   seed;
            int   last;
            int   jumps;
            int   moves;
            int   short_runs;
            int   mismatches;
            int   agreeing;
            logic value;
            logic prior;
            seed           = 11;
            jumps          = 0;
            moves          = 0;
            short_runs     = 0;
            mismatches     = 0;
            agreeing       = 1;
            prior          = 1'b1;
            model_dac      = int'(dac);
            model_fine     = int'(fine);
            model_run      = 1;
            model_previous = 1;
            last           = level();
            repeat (400) begin
                int length;
                length = 1 + ($random(seed) & 15);
                value  = ($random(seed) & 1) ? 1'b1 : 1'b0;
                repeat (length) begin
                    int code_before;
                    code_before = int'(dac);
                    agreeing    = (value == prior) ? agreeing + 1 : 1;
                    prior       = value;
                    decide(value);
                    model_track(value);
                    if (int'(dac) != model_dac || int'(fine) != model_fine)
                        mismatches++;
                    if (level() - last > 1 || last - level() > 1)
                        jumps++;
                    if (int'(dac) != code_before) begin
                        moves++;
                        if (agreeing < 8)
                            short_runs++;
                        agreeing = 0;
                    end
                    last = level();
                end
            end
            check(mismatches == 0, $sformatf("random runs: %0d states differ from the model", mismatches));
            check(jumps == 0, "random runs: current moves by one sub-step at most");
            check(moves > 20, $sformatf("random runs: %0d code moves", moves));
            check(short_runs == 0, "random runs: a code moves only after eight agreeing decisions");
        end

        // Asynchronous reset while tracking
        calibrate(45);
        repeat_decision(1'b0, 2);
        check(track, "filter on before the reset");
        late = 1'b1;
        #2 rst_n = 1'b0;
        #1 check(dac == 6'd32 && fine == 4'd0 && !locked && !track, "reset acts without cal_clk");
        check_known("in reset while tracking");
        #2 rst_n = 1'b1;
        decide(1'b0);
        check(dac == 6'd32, "first decision after a reset in lock is discarded");
        repeat (6) decide(dac < 20);
        check(dac == 6'd19 && fine == 4'd4 && !locked, "search again after a reset in lock");

        $display("unknowns = %0d", unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
