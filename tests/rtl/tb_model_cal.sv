// Self-checking testbench of the calibration logic in a loop with two line models as replicas.
`timescale 1ns / 1ps

module tb_model_cal;

    logic       cal_clk    = 1'b0;
    logic       rst_n;                  // unknown until the first reset
    logic       late       = 1'b0;
    logic       range_slow = 1'b0;
    logic       first      = 1'b0;      // first measurement after a reset release
    logic       flip_first = 1'b0;      // arbiter reads the first measurement inverted
    real        period     = 2.0;       // ns
    real        skew       = 0.0;       // ns added to the long replica's arrival
    real        temp_c     = 27.0;
    real        vdd_v      = 1.8;

    logic [5:0] dac;
    logic [3:0] fine;
    logic       locked;
    logic       track;

    logic [6:0] short_code;
    real        long_ns;
    real        short_ns;

    logic [5:0] probe_dac  = 6'd0;
    logic [3:0] probe_fine = 4'd0;
    logic [6:0] probe_short_code = 7'd0;
    real        probe_long_ns;
    real        probe_short_ns;
    real        difference [0:1023];    // long minus short, ns, at 16 dac + fine

    int failures = 0;
    int checks   = 0;

    // DUT AND REPLICAS
    mootrim_cal dut (
        .cal_clk (cal_clk),
        .rst_n   (rst_n),
        .late    (late),
        .dac     (dac),
        .fine    (fine),
        .locked  (locked),
        .track   (track)
    );

    // After the operating point or a long reset every off unit's bottom
    // plate sits at 0 V, so the first falling edge sees those units fully.
    // The short replica's first measurement is modelled with 14 units on.
    assign short_code = first ? 7'd14 : 7'd0;

    mootrim_line_model long_line (
        .code       (7'd127),
        .extra      (1'b1),
        .range_slow (range_slow),
        .dac        (dac),
        .fine       (fine),
        .temp_c     (temp_c),
        .vdd_v      (vdd_v),
        .delay_ns   (long_ns)
    );

    mootrim_line_model short_line (
        .code       (short_code),
        .extra      (1'b0),
        .range_slow (range_slow),
        .dac        (dac),
        .fine       (fine),
        .temp_c     (temp_c),
        .vdd_v      (vdd_v),
        .delay_ns   (short_ns)
    );

    // PROBE
    // A second pair at the same temperature, supply and range tabulates the
    // plant at every DAC input while the loop is idle.
    mootrim_line_model probe_long (
        .code       (7'd127),
        .extra      (1'b1),
        .range_slow (range_slow),
        .dac        (probe_dac),
        .fine       (probe_fine),
        .temp_c     (temp_c),
        .vdd_v      (vdd_v),
        .delay_ns   (probe_long_ns)
    );

    mootrim_line_model probe_short (
        .code       (probe_short_code),
        .extra      (1'b0),
        .range_slow (range_slow),
        .dac        (probe_dac),
        .fine       (probe_fine),
        .temp_c     (temp_c),
        .vdd_v      (vdd_v),
        .delay_ns   (probe_short_ns)
    );

    // CHECKS
    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s (dac=%0d fine=%0d locked=%b track=%b)",
                     $time, what, dac, fine, locked, track);
        end
    endtask

    function automatic int index(input int code, input int sub);
        return 16 * code + sub;
    endfunction

    function automatic bit plant_late(input int code, input int sub);
        return difference[index(code, sub)] + skew > period;
    endfunction

    task automatic probe();
        for (int code = 0; code < 64; code++)
            for (int sub = 0; sub < 16; sub++) begin
                probe_dac  = 6'(code);
                probe_fine = 4'(sub);
                #5;
                difference[index(code, sub)] = probe_long_ns - probe_short_ns;
            end
    endtask

    // The search needs a plant whose delay falls as the current rises.
    task automatic check_plant(input string where);
        int rising;
        rising = 0;
        for (int code = 0; code < 64; code++)
            for (int sub = 0; sub < 16; sub++) begin
                if (sub > 0 && difference[index(code, sub)] >= difference[index(code, sub - 1)])
                    rising++;
                if (code > 0 && sub == 0 && difference[index(code, 0)] >= difference[index(code - 1, 0)])
                    rising++;
            end
        check(rising == 0, $sformatf("%s: replica difference falls with every sub-step and code (%0d rises)",
                                     where, rising));
        check(difference[0] > 0.0, $sformatf("%s: long replica slower than short", where));
    endtask

    // Sets the skew so that the balance lies between (code, sub - 1), which
    // reads late, and (code, sub), which reads early.
    task automatic place_balance(input int code, input int sub);
        skew = period - 0.5 * (difference[index(code, sub - 1)] + difference[index(code, sub)]);
    endtask

    // Highest code that reads late at sub-step 0, which is where a search
    // on a monotonic plant ends.
    function automatic int search_result();
        int result;
        result = 0;
        for (int code = 0; code < 64; code++)
            if (plant_late(code, 0))
                result = code;
        return result;
    endfunction

    // REFERENCE MODEL
    int ref_steps;
    int ref_dac;
    int ref_fine;
    int ref_run;
    bit ref_previous;
    bit ref_locked;
    bit ref_track;

    task automatic ref_reset();
        ref_steps    = 0;
        ref_dac      = 32;
        ref_fine     = 0;
        ref_run      = 0;
        ref_previous = 1'b0;
        ref_locked   = 1'b0;
        ref_track    = 1'b0;
    endtask

    task automatic ref_decide(input bit decision);
        int counted;
        int tested;
        if (ref_steps >= 1 && ref_steps <= 6) begin
            tested = 6 - ref_steps;
            if (!decision)
                ref_dac &= ~(1 << tested);
            if (tested > 0)
                ref_dac |= 1 << (tested - 1);
            else
                ref_fine = 4;
        end else if (ref_steps > 6) begin
            if (ref_locked && decision != ref_previous)
                ref_track = 1'b1;
            ref_run = (ref_run > 0 && decision == ref_previous) ? ref_run + 1 : 1;
            counted = decision ? ((ref_fine < 15) ? ref_fine + 1 : 15) : ((ref_fine > 0) ? ref_fine - 1 : 0);
            if (ref_run >= 8 && decision && counted == 15 && ref_dac < 63) begin
                ref_dac += 1;
                ref_fine = 7;
                ref_run  = 0;
            end else if (ref_run >= 8 && !decision && counted == 0 && ref_dac > 0) begin
                ref_dac -= 1;
                ref_fine = 8;
                ref_run  = 0;
            end else begin
                ref_fine = counted;
            end
            ref_locked   = 1'b1;
            ref_previous = decision;
        end
        ref_steps++;
    endtask

    // TRACKING RULES
    // Kept apart from the reference model so that each rule is reported by name.
    int agreeing;       // equal decisions since the lock or the last move
    bit last_decision;
    bit reversed;       // decisions have reversed since the lock
    int moves_up;
    int moves_down;
    int mismatches;
    int stale;          // decisions that arrive after cal_clk rises
    int broken;         // tracking steps that break a rule

    task automatic rule(input bit condition, input string what);
        if (!condition) begin
            broken++;
            if (broken <= 10)
                $display("RULE at %0t: %s", $time, what);
        end
    endtask

    task automatic follow(input int steps, input bit decision, input int old_dac, input int old_fine);
        int counted;
        counted = decision ? ((old_fine < 15) ? old_fine + 1 : 15) : ((old_fine > 0) ? old_fine - 1 : 0);

        if (steps == 1) begin
            rule(dac == 6'd32 && fine == 4'd0 && !locked, "first decision after reset is discarded");
        end else if (steps <= 7) begin
            rule(!locked && !track, "unlocked and filter off during the search");
            rule(fine == ((steps == 7) ? 4'd4 : 4'd0), "sub-step 0 during the search and 4 after its last step");
        end else begin
            agreeing = (steps > 8 && decision == last_decision && agreeing > 0) ? agreeing + 1 : 1;
            if (steps > 8 && decision != last_decision)
                reversed = 1'b1;
            last_decision = decision;
            rule(locked, "locked one measurement after the last search step and after");
            rule(track == reversed, $sformatf("filter enable follows the first reversal (track=%b)", track));

            if (int'(dac) == old_dac) begin
                rule(int'(fine) == counted, $sformatf("sub-step %0d counts to %0d on decision %b, read %0d",
                                                      old_fine, counted, decision, fine));
                rule(!(agreeing >= 8 && counted == (decision ? 15 : 0)
                       && old_dac != (decision ? 63 : 0)),
                     $sformatf("code moves after %0d agreeing decisions with the count at its end", agreeing));
            end else if (int'(dac) == old_dac + 1) begin
                moves_up++;
                rule(decision && counted == 15 && fine == 4'd7,
                     $sformatf("move up carries (%0d, 15) into (%0d, 7), read sub-step %0d", old_dac, dac, fine));
                rule(agreeing >= 8, $sformatf("move up after %0d agreeing decisions", agreeing));
                agreeing = 0;
            end else if (int'(dac) == old_dac - 1) begin
                moves_down++;
                rule(!decision && counted == 0 && fine == 4'd8,
                     $sformatf("move down carries (%0d, 0) into (%0d, 8), read sub-step %0d", old_dac, dac, fine));
                rule(agreeing >= 8, $sformatf("move down after %0d agreeing decisions", agreeing));
                agreeing = 0;
            end else begin
                rule(1'b0, $sformatf("code jumps from %0d to %0d", old_dac, dac));
            end
        end
    endtask

    // MEASUREMENT
    // Eight periods of the received clock: long launch at t0, short launch
    // at t1, cal_clk high from t4 to t8. With reset_inside, rst_n falls
    // while cal_clk is high and is released one period after cal_clk falls.
    task automatic measure(input bit reset_inside = 1'b0);
        real  long_sampled;
        real  short_sampled;
        logic decision;
        logic sampled;
        int   old_dac;
        int   old_fine;

        // The arbiter compares delays rather than arrival times, so that it
        // rounds exactly as the probe's table does.
        long_sampled = long_ns;
        #(period);
        short_sampled = short_ns;
        decision      = (long_sampled - short_sampled + skew > period) ^ (first & flip_first);
        first         = 1'b0;
        if (short_sampled > 3.0 * period)
            stale++;
        late <= #(short_sampled) decision;
        #(3.0 * period);

        sampled  = late;
        old_dac  = int'(dac);
        old_fine = int'(fine);
        cal_clk  = 1'b1;
        #0.1;
        ref_decide(sampled);
        if (int'(dac) != ref_dac || int'(fine) != ref_fine || locked != ref_locked || track != ref_track) begin
            mismatches++;
            if (mismatches <= 10)
                $display("MODEL at %0t: read %0d/%0d locked=%b track=%b, reference %0d/%0d locked=%b track=%b",
                         $time, dac, fine, locked, track, ref_dac, ref_fine, ref_locked, ref_track);
        end
        follow(ref_steps, sampled, old_dac, old_fine);

        if (reset_inside) begin
            #(2.0 * period - 0.1);
            rst_n = 1'b0;
            #0.1;
            check(dac == 6'd32 && fine == 4'd0 && !locked && !track, "reset in lock acts without cal_clk");
            #(2.0 * period - 0.1);
            cal_clk = 1'b0;
            #(period);
            release_reset();
        end else begin
            #(4.0 * period - 0.1);
            cal_clk = 1'b0;
        end
    endtask

    task automatic measure_many(input int count);
        repeat (count) measure();
    endtask

    // RESET
    task automatic hold_reset();
        rst_n = 1'b0;
        #(period);
        check(dac == 6'd32 && fine == 4'd0 && !locked && !track,
              "reset state is code 32, sub-step 0, unlocked, filter off");
    endtask

    task automatic release_reset();
        rst_n         = 1'b1;
        first         = 1'b1;
        agreeing      = 0;
        reversed      = 1'b0;
        last_decision = 1'b0;
        ref_reset();
        #(period);
    endtask

    // SCENARIOS
    task automatic begin_case();
        mismatches = 0;
        stale      = 0;
        broken     = 0;
        moves_up   = 0;
        moves_down = 0;
    endtask

    task automatic end_case(input string name);
        check(mismatches == 0, $sformatf("%s: %0d measurements differ from the reference model", name, mismatches));
        check(broken == 0, $sformatf("%s: %0d tracking steps break a rule", name, broken));
        check(stale == 0, $sformatf("%s: %0d decisions arrive after cal_clk", name, stale));
    endtask

    // Reset, the discarded decision, six search steps and the lock decision.
    task automatic lock_from_reset(input string name);
        int expected;
        expected = search_result();
        hold_reset();
        release_reset();
        measure();
        check(dac == 6'd32 && fine == 4'd0, $sformatf("%s: first decision leaves code 32", name));
        measure_many(6);
        check(dac == 6'(expected), $sformatf("%s: search ends at code %0d", name, expected));
        check(fine == 4'd4 && !locked, $sformatf("%s: sub-step 4, not locked after the last step", name));
        measure();
        check(locked, $sformatf("%s: locked one measurement after the last step", name));
    endtask

    // The loop must rest on one code, dithering between two adjacent
    // sub-steps of which the lower reads late and the upper early. A plant
    // whose balance lies beyond the DAC must hold the loop at that end.
    task automatic check_balance(input string name, input int count);
        int low;
        int high;
        int code;
        bit moved;
        measure_many(count);
        if (plant_late(63, 15) || !plant_late(0, 0)) begin
            measure_many(16);
            if (plant_late(63, 15))
                check(dac == 6'd63 && fine == 4'd15, $sformatf("%s: balance above the DAC, held at (63, 15)", name));
            else
                check(dac == 6'd0 && fine == 4'd0, $sformatf("%s: balance below the DAC, held at (0, 0)", name));
            return;
        end
        low   = 15;
        high  = 0;
        code  = int'(dac);
        moved = 1'b0;
        repeat (16) begin
            measure();
            if (int'(dac) != code)
                moved = 1'b1;
            if (int'(fine) < low)
                low = int'(fine);
            if (int'(fine) > high)
                high = int'(fine);
        end
        check(!moved, $sformatf("%s: code holds over the last 16 decisions", name));
        check(high == low + 1, $sformatf("%s: dither between two adjacent sub-steps, %0d to %0d", name, low, high));
        if (!moved && high == low + 1)
            check(plant_late(code, low) && !plant_late(code, high),
                  $sformatf("%s: dither at the balance, (%0d, %0d) late and (%0d, %0d) early",
                            name, code, low, code, high));
    endtask

    task automatic set_plant(input real temperature, input real supply, input bit slow);
        temp_c     = temperature;
        vdd_v      = supply;
        range_slow = slow;
        period     = slow ? 4.0 : 2.0;
        skew       = 0.0;
        probe();
    endtask

    // CASES
    initial begin
        // Nominal lock and corners of the plant
        begin_case();
        set_plant(27.0, 1.8, 1'b0);
        check_plant("fast range, 27 C, 1.8 V");
        $display("fast range at 27 C, 1.8 V: search ends at %0d", search_result());
        lock_from_reset("fast range, 27 C");
        check_balance("fast range, 27 C", 24);
        end_case("fast range, 27 C");

        begin_case();
        set_plant(-40.0, 1.62, 1'b0);
        check_plant("fast range, -40 C, 1.62 V");
        $display("fast range at -40 C, 1.62 V: search ends at %0d", search_result());
        lock_from_reset("fast range, -40 C");
        check_balance("fast range, -40 C", 24);
        end_case("fast range, -40 C");

        begin_case();
        set_plant(105.0, 1.98, 1'b0);
        check_plant("fast range, 105 C, 1.98 V");
        $display("fast range at 105 C, 1.98 V: search ends at %0d", search_result());
        lock_from_reset("fast range, 105 C");
        check_balance("fast range, 105 C", 24);
        end_case("fast range, 105 C");

        // Search from both ends of the DAC
        set_plant(27.0, 1.8, 1'b0);
        begin_case();
        place_balance(0, 3);
        lock_from_reset("balance at (0, 3)");
        check(dac == 6'd0, "balance at (0, 3): locks at code 0");
        check_balance("balance at (0, 3)", 24);
        place_balance(1, 5);
        lock_from_reset("balance at (1, 5)");
        check(dac == 6'd1, "balance at (1, 5): locks at code 1");
        check_balance("balance at (1, 5)", 24);
        place_balance(62, 2);
        lock_from_reset("balance at (62, 2)");
        check(dac == 6'd62, "balance at (62, 2): locks at code 62");
        check_balance("balance at (62, 2)", 24);
        place_balance(63, 7);
        lock_from_reset("balance at (63, 7)");
        check(dac == 6'd63, "balance at (63, 7): locks at code 63");
        check_balance("balance at (63, 7)", 24);
        end_case("search from both ends");

        // First decision
        // With the balance at code 36 the loaded first measurement reads
        // early at code 32, so a search that used it would end below 32.
        begin_case();
        place_balance(36, 3);
        probe_dac        = 6'd32;
        probe_fine       = 4'd0;
        probe_short_code = 7'd14;
        #5;
        check(probe_long_ns - probe_short_ns + skew < period,
              "balance at (36, 3): loaded first measurement reads early at code 32");
        probe_short_code = 7'd0;
        lock_from_reset("loaded first measurement");
        check(dac == 6'd36, "balance at (36, 3): first decision discarded, locks at 36");
        flip_first = 1'b1;
        place_balance(20, 6);
        lock_from_reset("first decision inverted");
        check(dac == 6'd20, "balance at (20, 6): inverted first decision discarded, locks at 20");
        place_balance(44, 1);
        lock_from_reset("first decision inverted");
        check(dac == 6'd44, "balance at (44, 1): inverted first decision discarded, locks at 44");
        flip_first = 1'b0;
        end_case("first decision");

        // Tracking up and down
        // The balance moves four codes up, then six down, so the loop walks
        // through the carries (n, 15) to (n + 1, 7) and (n, 0) to (n - 1, 8).
        begin_case();
        place_balance(30, 4);
        lock_from_reset("walk");
        check_balance("walk, start", 24);
        place_balance(34, 2);
        check_balance("walk up", 40);
        check(dac == 6'd34 || dac == 6'd33, $sformatf("walk up ends near code 34 (code %0d)", dac));
        check(moves_up >= 3 && moves_down == 0, $sformatf("walk up: %0d moves up, %0d down", moves_up, moves_down));
        moves_up = 0;
        place_balance(28, 6);
        check_balance("walk down", 56);
        check(dac == 6'd28 || dac == 6'd27, $sformatf("walk down ends near code 28 (code %0d)", dac));
        check(moves_down >= 5 && moves_up == 0, $sformatf("walk down: %0d moves down, %0d up", moves_down, moves_up));
        end_case("walk");

        // A balance stepped by a few sub-steps at a time, so that runs of
        // agreeing decisions of every length end with the count near its ends
        begin_case();
        place_balance(40, 5);
        lock_from_reset("short steps");
        for (int step = 0; step < 40; step++) begin
            int target;
            target = 40 * 8 + 5 + (step % 5) * 3 - (step % 7) * 2 + step / 4;
            place_balance(target / 8 - 1, target % 8 + 8);
            measure_many(3 + step % 9);
        end
        check(moves_up > 0 && moves_down > 0, $sformatf("short steps: %0d moves up, %0d down", moves_up, moves_down));
        end_case("short steps");

        // Temperature ramps with tracking
        begin_case();
        set_plant(27.0, 1.8, 1'b0);
        lock_from_reset("ramp");
        for (int step = 1; step <= 780; step++) begin
            temp_c = 27.0 + step * 0.1;
            measure();
        end
        probe();
        check_balance("ramp up to 105 C", 40);
        for (int step = 1; step <= 1450; step++) begin
            temp_c = 105.0 - step * 0.1;
            measure();
        end
        probe();
        check_balance("ramp down to -40 C", 40);
        end_case("temperature ramps");

        // Saturation at both ends
        begin_case();
        set_plant(27.0, 1.8, 1'b0);
        place_balance(3, 4);
        lock_from_reset("saturation");
        skew = -2.0 * period;
        measure_many(60);
        check(dac == 6'd0 && fine == 4'd0, "never late: saturates at (0, 0)");
        measure_many(20);
        check(dac == 6'd0 && fine == 4'd0, "never late: holds at (0, 0)");
        skew = 2.0 * period;
        measure_many(560);
        check(dac == 6'd63 && fine == 4'd15, "always late: walks up and saturates at (63, 15)");
        measure_many(20);
        check(dac == 6'd63 && fine == 4'd15, "always late: holds at (63, 15)");
        place_balance(60, 3);
        check_balance("back from the top", 40);
        end_case("saturation");

        // Reset in lock
        begin_case();
        place_balance(45, 2);
        lock_from_reset("reset in lock");
        check_balance("reset in lock, before", 24);
        check(track, "reset in lock: filter on before the reset");
        measure(1'b1);
        measure();
        check(dac == 6'd32 && fine == 4'd0, "reset in lock: first decision after it is discarded");
        measure_many(6);
        check(dac == 6'd45 && !locked, "reset in lock: search ends at 45 again");
        check_balance("reset in lock, after", 24);
        end_case("reset in lock");

        // Range change under reset
        begin_case();
        set_plant(27.0, 1.8, 1'b0);
        lock_from_reset("fast range");
        check_balance("fast range", 24);
        hold_reset();
        set_plant(27.0, 1.8, 1'b1);
        check_plant("slow range, 27 C, 1.8 V");
        $display("slow range at 27 C, 1.8 V: search ends at %0d", search_result());
        lock_from_reset("slow range");
        check_balance("slow range", 24);
        hold_reset();
        set_plant(27.0, 1.8, 1'b0);
        lock_from_reset("back to the fast range");
        check_balance("back to the fast range", 24);
        end_case("range change");

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
