// Self-checking testbench for the calibration logic.
`timescale 1ns / 1ps

module tb_mootrim_cal;

    logic       cal_clk = 1'b0;
    logic       rst_n;              // unknown until the first reset, like a supply ramp
    logic       late    = 1'bx;
    logic [5:0] dac;
    logic [2:0] fine;
    logic       locked;
    logic       track;

    int passed   = 0;
    int failed   = 0;
    int unknowns = 0;

    int balances[9] = '{0, 1, 31, 32, 33, 45, 62, 63, 64};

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
        check(dac == 6'(code) && fine == 3'(sub),
              $sformatf("%s: expected code %0d sub-step %0d", what, code, sub));
    endtask

    // STIMULUS
    // One measurement is eight 2 ns periods, with cal_clk high for four of them.
    task automatic reset();
        late  = 1'bx;
        rst_n = 1'b0;
        #5;
        check_known("in reset");
        check(dac == 6'd32 && fine == 3'd0 && !locked && !track,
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
        check(dac == 6'd32 && fine == 3'd0, "first decision leaves code 32");
        repeat (5) begin
            decide(dac < balance);
            check(!locked, "not locked during the search");
            check(fine == 3'd0, "sub-step held at 0 during the search");
        end
        decide(dac < balance);
        check(!locked, "not locked right after the last search step");
        check(fine == 3'd4, "last search step sets the sub-step to 4");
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
    // balance. After the search and four decisions the current stays on the
    // two levels around the balance, and the filter opens at the first reversal.
    task automatic closed_loop(input real balance);
        int  low;
        int  high;
        int  last;
        int  jumps;
        int  strays;
        bit  reversed;
        bit  track_ok;
        logic previous;
        low  = (balance < 0.0) ? 0 : ((balance > 511.0) ? 511 : $floor(balance));
        high = (balance < 0.0) ? 0 : ((balance > 511.0) ? 511 : $ceil(balance));
        reset();
        decide(1'b0);
        repeat (6) decide(real'(level()) < balance);
        check(dac == ((balance < 0.0) ? 6'd0 : ((balance > 504.0) ? 6'd63 : 6'(int'($floor(balance / 8.0))))),
              $sformatf("search result for balance %0.1f sub-steps", balance));
        last     = level();
        jumps    = 0;
        strays   = 0;
        reversed = 1'b0;
        track_ok = 1'b1;
        for (int k = 0; k < 60; k++) begin
            logic decision;
            decision = real'(level()) < balance;
            if (k > 0 && decision != previous)
                reversed = 1'b1;
            previous = decision;
            decide(decision);
            if ((level() - last > 1 || last - level() > 1))
                jumps++;
            if (k >= 3 && level() != low && level() != high)
                strays++;
            if (track != reversed)
                track_ok = 1'b0;
            last = level();
        end
        check(locked, "closed loop locks");
        check(jumps == 0, $sformatf("current moves by one sub-step at most, balance %0.1f", balance));
        check(strays == 0, $sformatf("levels %0d and %0d only after four decisions, balance %0.1f",
                                     low, high, balance));
        check(track_ok, $sformatf("filter enable follows the first reversal, balance %0.1f", balance));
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

        // Carry up: the count saturates at 7, and the eighth decision moves
        calibrate(45);
        repeat_decision(1'b1, 2);
        check_state(44, 7, "sub-step reaches 7 in three decisions");
        repeat_decision(1'b1, 4);
        check_state(44, 7, "sub-step saturates at 7, no move after 7 agreeing decisions");
        check(!track, "no filter while decisions agree");
        held = level();
        decide(1'b1);
        check_state(45, 0, "eighth agreeing decision moves up and clears the sub-step");
        check(level() == held + 1, "carry up moves the current by one sub-step");
        repeat_decision(1'b1, 6);
        check_state(45, 6, "run restarts after a move, sub-step counts on");
        decide(1'b1);
        check_state(45, 7, "no move after 7 more");
        decide(1'b1);
        check_state(46, 0, "second move after 8 more");
        check(!track, "no filter after moves in one direction");

        // Carry down with a disagreeing decision inside the run
        decide(1'b0);
        check(track, "filter on at the first reversal after moves");
        check_state(46, 0, "sub-step saturates at 0");
        repeat_decision(1'b0, 5);
        check_state(46, 0, "no move after 6 agreeing early decisions");
        decide(1'b1);
        check_state(46, 1, "disagreeing decision counts up");
        repeat_decision(1'b0, 7);
        check_state(46, 0, "disagreement restarted the run, no move after 7");
        held = level();
        decide(1'b0);
        check_state(45, 7, "eighth agreeing early decision moves down and fills the sub-step");
        check(level() == held - 1, "carry down moves the current by one sub-step");
        check(track, "filter stays on through a move");

        // Saturation at the top
        calibrate(64);
        check(dac == 6'd63, "balance above the range locks at 63");
        repeat_decision(1'b1, 24);
        check_state(63, 7, "saturates at code 63, sub-step 7");
        check(!track, "no reversal at the top");
        repeat_decision(1'b0, 7);
        check_state(63, 0, "seven early decisions empty the sub-step at 63");
        decide(1'b0);
        check_state(62, 7, "leaves 63 after 8 early decisions");

        // Saturation at the bottom
        search(0, 1'b0);
        check(dac == 6'd0, "balance 0 locks at 0");
        repeat_decision(1'b0, 24);
        check_state(0, 0, "saturates at code 0, sub-step 0");
        check(!track, "no reversal at the bottom");
        repeat_decision(1'b1, 7);
        check_state(0, 7, "seven late decisions fill the sub-step at 0");
        decide(1'b1);
        check_state(1, 0, "leaves 0 after 8 late decisions");

        // Closed loop at balances across the range
        closed_loop(-3.0);
        closed_loop(0.5);
        closed_loop(4.5);
        closed_loop(7.5);
        closed_loop(8.5);
        closed_loop(255.5);
        closed_loop(256.5);
        closed_loop(362.3);
        closed_loop(367.7);
        closed_loop(503.5);
        closed_loop(510.5);
        closed_loop(600.0);

        // Random runs of decisions, both ways across many codes
        calibrate(32);
        begin
            int   seed;
            int   last;
            int   jumps;
            int   moves;
            int   early_moves;
            logic value;
            seed        = 11;
            jumps       = 0;
            moves       = 0;
            early_moves = 0;
            value       = 1'b1;
            last        = level();
            repeat (400) begin
                int length;
                length = 1 + ($random(seed) & 15);
                value  = ($random(seed) & 1) ? 1'b1 : 1'b0;
                repeat (length) begin
                    int sub_before;
                    sub_before = int'(fine);
                    decide(value);
                    if (level() - last > 1 || last - level() > 1)
                        jumps++;
                    if (dac != 6'(last / 8)) begin
                        moves++;
                        if (sub_before != (value ? 7 : 0))
                            early_moves++;
                    end
                    last = level();
                end
            end
            check(jumps == 0, "random runs: current moves by one sub-step at most");
            check(moves > 20, $sformatf("random runs: %0d code moves", moves));
            check(early_moves == 0, "random runs: a code moves only with the sub-step at its end");
        end

        // Asynchronous reset while tracking
        calibrate(45);
        repeat_decision(1'b0, 2);
        check(track, "filter on before the reset");
        late = 1'b1;
        #2 rst_n = 1'b0;
        #1 check(dac == 6'd32 && fine == 3'd0 && !locked && !track, "reset acts without cal_clk");
        check_known("in reset while tracking");
        #2 rst_n = 1'b1;
        decide(1'b0);
        check(dac == 6'd32, "first decision after a reset in lock is discarded");
        repeat (6) decide(dac < 20);
        check(dac == 6'd19 && fine == 3'd4 && !locked, "search again after a reset in lock");

        $display("unknowns = %0d", unknowns);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
