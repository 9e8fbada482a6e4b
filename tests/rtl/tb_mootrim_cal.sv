// Self-checking testbench for the calibration logic.
`timescale 1ns / 1ps

module tb_mootrim_cal;

    logic       cal_clk = 1'b0;
    logic       rst_n;              // unknown until the first reset, like a supply ramp
    logic       late    = 1'bx;
    logic [5:0] dac;
    logic       fine;
    logic       locked;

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
        .locked  (locked)
    );

    // CHECKS
    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s (dac=%0d fine=%b locked=%b)", $time, what, dac, fine, locked);
        end
    endtask

    task automatic check_known(input string where);
        if (^{dac, fine, locked} === 1'bx) begin
            unknowns++;
            failed++;
            $display("FAIL at %0t: unknown output bit %s (dac=%b fine=%b locked=%b)",
                     $time, where, dac, fine, locked);
        end
    endtask

    // STIMULUS
    // One measurement is eight 2 ns periods, with cal_clk high for four of them.
    task automatic reset();
        late  = 1'bx;
        rst_n = 1'b0;
        #5;
        check_known("in reset");
        check(dac == 6'd32 && fine == 1'b0 && locked == 1'b0, "reset state is code 32, fine 0, unlocked");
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

    // Balance b means late is 1 while the code is below b, so the search ends
    // at the highest code that still reads late, which is b - 1.
    function automatic logic [5:0] expected_code(input int balance);
        return (balance == 0) ? 6'd0 : 6'(balance - 1);
    endfunction

    task automatic search(input int balance, input logic first);
        reset();
        decide(first);
        check(dac == 6'd32, "first decision leaves code 32");
        repeat (6) begin
            decide(dac < balance);
            check(locked == 1'b0, "not locked during the search");
            check(fine == 1'b0, "fine held at 0 during the search");
        end
    endtask

    task automatic calibrate(input int balance);
        search(balance, !(32 < balance));
        check(dac == expected_code(balance), $sformatf("search result for balance %0d", balance));
        decide(dac < balance);
        check(locked == 1'b1, "locked one measurement after the last step");
        check(dac == expected_code(balance), "lock measurement keeps the code");
    endtask

    task automatic repeat_decision(input logic value, input int count);
        repeat (count) decide(value);
    endtask

    // CASES
    initial begin
        logic [5:0] held;

        // Reset with an unknown decision input
        reset();

        // First decision is discarded
        search(40, 1'b0);
        check(dac == 6'd39, "discarded 0 at the first edge, balance 40 ends at 39");
        search(20, 1'b1);
        check(dac == 6'd19, "discarded 1 at the first edge, balance 20 ends at 19");

        // Search results
        foreach (balances[i]) begin
            search(balances[i], 1'b0);
            check(dac == expected_code(balances[i]),
                  $sformatf("search result %0d for balance %0d", dac, balances[i]));
        end

        // Lock timing
        search(45, 1'b1);
        check(locked == 1'b0, "not locked right after the sixth step");
        decide(1'b1);
        check(locked == 1'b1, "locked one cal_clk after the sixth step");

        // Tracking up: the lock decision is the first of the run
        calibrate(45);
        held = dac;
        repeat_decision(1'b1, 6);
        check(dac == held, "no move after 7 agreeing late decisions");
        decide(1'b1);
        check(dac == held + 6'd1, "one code up after 8 agreeing late decisions");
        repeat_decision(1'b1, 7);
        check(dac == held + 6'd1, "count restarts after a move");
        decide(1'b1);
        check(dac == held + 6'd2, "second move after 8 more");

        // Tracking down with a disagreeing decision inside the run
        held = dac;
        repeat_decision(1'b0, 7);
        check(dac == held, "no move after 7 agreeing early decisions");
        decide(1'b1);
        check(dac == held, "disagreeing decision does not move");
        repeat_decision(1'b0, 7);
        check(dac == held, "disagreement restarted the count");
        decide(1'b0);
        check(dac == held - 6'd1, "one code down after 8 agreeing early decisions");

        // Fine follows the last decision while locked
        decide(1'b1);
        check(fine == 1'b1, "fine follows a late decision");
        decide(1'b0);
        check(fine == 1'b0, "fine follows an early decision");
        decide(1'b1);
        check(fine == 1'b1, "fine follows a late decision again");

        // Saturation at the top
        calibrate(64);
        check(dac == 6'd63, "balance above the range locks at 63");
        repeat_decision(1'b1, 24);
        check(dac == 6'd63, "saturates at 63");
        repeat_decision(1'b0, 8);
        check(dac == 6'd62, "leaves 63 after 8 early decisions");

        // Saturation at the bottom
        calibrate(0);
        check(dac == 6'd0, "balance 0 locks at 0");
        repeat_decision(1'b0, 24);
        check(dac == 6'd0, "saturates at 0");
        repeat_decision(1'b1, 8);
        check(dac == 6'd1, "leaves 0 after 8 late decisions");

        // Asynchronous reset while tracking
        late = 1'b1;
        #2 rst_n = 1'b0;
        #1 check(dac == 6'd32 && fine == 1'b0 && locked == 1'b0, "reset acts without cal_clk");
        check_known("in reset while tracking");
        #2 rst_n = 1'b1;

        $display("unknowns = %0d", unknowns);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
