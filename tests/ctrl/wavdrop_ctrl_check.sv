`timescale 1ns/1ps

module wavdrop_ctrl_check;

    localparam int BELOW_LO = 0;
    localparam int IN_ZONE = 1;
    localparam int ABOVE_HI = 2;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        release_in = 1'b0;
    logic        freeze = 1'b0;
    logic        force_in = 1'b0;
    logic        test_mode = 1'b0;
    logic [8:0]  force_code = '0;
    logic        cmp_hi = 1'b0;
    logic        cmp_lo = 1'b0;
    logic        cmp_i = 1'b0;
    logic [7:0]  droop_on = '0;
    logic [15:0] fine_on;
    logic [7:0]  coarse_on;
    logic        thr_hi_sel;
    logic [8:0]  code;

    int failures = 0;
    int mpa_level = IN_ZONE;
    logic vout_high = 1'b0;
    logic vout_low = 1'b0;
    int expected_coarse;
    int expected_fine;
    logic expected_thr;

    wavdrop_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .release_in(release_in),
        .freeze(freeze),
        .force_in(force_in),
        .test_mode(test_mode),
        .force_code(force_code),
        .cmp_hi(cmp_hi),
        .cmp_lo(cmp_lo),
        .cmp_i(cmp_i),
        .droop_on(droop_on),
        .fine_on(fine_on),
        .coarse_on(coarse_on),
        .thr_hi_sel(thr_hi_sel),
        .code(code)
    );

    // 20 MHz clock
    always #25 clk = !clk;

    // comparator stand-ins
    // They evaluate just after the rising edge and hold, as the StrongARM latches do.
    always @(posedge clk) begin
        #1;
        cmp_hi = vout_high;
        cmp_lo = vout_low;
        if (thr_hi_sel)
            cmp_i = mpa_level == ABOVE_HI;
        else
            cmp_i = mpa_level != BELOW_LO;
    end

    // checks
    task automatic check(input int coarse, input int fine, input string label);
        logic [15:0] fine_expected;
        logic [7:0] coarse_expected;
        for (int k = 0; k < 16; k++)
            fine_expected[k] = fine > k;
        for (int k = 0; k < 8; k++)
            coarse_expected[k] = coarse > k;
        // Icarus gets $isunknown wrong on a concatenation, so the xor reduction is used.
        if ((^{fine_on, coarse_on, thr_hi_sel, code}) === 1'bx) begin
            failures++;
            $display("FAIL %s: unknown output code=%b fine_on=%b coarse_on=%b thr=%b",
                     label, code, fine_on, coarse_on, thr_hi_sel);
        end else if (code !== {coarse[3:0], fine[4:0]} || fine_on !== fine_expected
                     || coarse_on !== coarse_expected) begin
            failures++;
            $display("FAIL %s: code %0d/%0d, expected %0d/%0d (fine_on=%b coarse_on=%b)",
                     label, code[8:5], code[4:0], coarse, fine, fine_on, coarse_on);
        end
    endtask

    task automatic check_array(input logic [7:0] units, input string label);
        if (coarse_on !== units) begin
            failures++;
            $display("FAIL %s: coarse_on=%b, expected %b", label, coarse_on, units);
        end
    endtask

    task automatic check_thr(input logic value, input string label);
        if (thr_hi_sel !== value) begin
            failures++;
            $display("FAIL %s: thr_hi_sel=%b, expected %b", label, thr_hi_sel, value);
        end
    endtask

    // one falling edge, then inputs may change
    task automatic cycle();
        @(negedge clk);
        #2;
    endtask

    task automatic cycles(input int count);
        repeat (count) cycle();
    endtask

    // one fine step up with carry and saturation
    task automatic step_up_expected();
        if (expected_fine < 16)
            expected_fine++;
        else if (expected_coarse < 8) begin
            expected_coarse++;
            expected_fine = 7;
        end
    endtask

    task automatic reset_controller();
        rst_n = 1'b0;
        #5;
        rst_n = 1'b1;
        cycles(2);
    endtask

    task automatic load(input int coarse, input int fine);
        force_code = {coarse[3:0], fine[4:0]};
        force_in = 1'b1;
        cycle();
        force_in = 1'b0;
    endtask

    // release of a given width, returning at once
    task automatic start_release(input real width);
        release_in = 1'b1;
        fork
            begin
                #(width);
                release_in = 1'b0;
            end
        join_none
    endtask

    // droop units on, then a release, which ldo_droop answers by clearing them
    task automatic release_over_droop(input logic [7:0] units, input real width);
        droop_on = units;
        #5;
        start_release(width);
        #1;
        droop_on = '0;
    endtask

    // release a given time after a falling edge, then two more edges
    task automatic release_at(input real phase, input real width);
        @(negedge clk);
        #(phase);
        start_release(width);
        #(width);
        cycles(2);
    endtask

    // Falling edges lie at whole periods after the one before the release. An
    // edge sees the release when it is high there or rose since the edge
    // before, and an edge sheds when it and the edge before both see it. For
    // a release from phase to phase + width, 0 < phase < 50, that is every
    // edge from the second on at which the release is still high.
    function automatic int sheds_expected(input real phase, input real width);
        int count;
        count = 0;
        for (int k = 2; 50.0 * k < phase + width; k++)
            count++;
        return count;
    endfunction

    // one coarse unit a shed, then half the fine count, cleared below 4
    task automatic shed_expected(inout int coarse, inout int fine);
        if (coarse > 0)
            coarse--;
        else if (fine < 4)
            fine = 0;
        else
            fine = fine / 2;
    endtask

    initial begin
        // reset
        #1;
        rst_n = 1'b0;
        #9;
        check(0, 0, "reset asserted before any clock");
        check_thr(1'b1, "reset threshold");
        mpa_level = ABOVE_HI;
        @(negedge clk);
        #2;
        rst_n = 1'b1;
        cycle();
        check(0, 0, "first edge after reset held clear");
        cycle();
        check(0, 0, "second edge after reset held clear");

        // fine up slewing
        for (int k = 1; k <= 16; k++) begin
            cycle();
            check(0, k, $sformatf("fine up to %0d", k));
            check_thr(1'b1, "threshold stays on I_hi while above it");
        end

        // carry at fine 16
        cycle();
        check(1, 7, "carry to 1/7");
        cycle();
        check(1, 8, "fine up after carry");

        // fine down slewing and borrow at fine 0
        mpa_level = BELOW_LO;
        cycle();
        check(1, 8, "no step on the edge that moves to I_lo");
        check_thr(1'b0, "threshold moves to I_lo");
        for (int k = 7; k >= 0; k--) begin
            cycle();
            check(1, k, $sformatf("fine down to %0d", k));
            check_thr(1'b0, "threshold stays on I_lo while below it");
        end
        cycle();
        check(0, 9, "borrow to 0/9");

        // saturation at 0/0
        cycles(9);
        check(0, 0, "fine down to 0/0");
        for (int k = 0; k < 40; k++) begin
            cycle();
            check(0, 0, "borrow never wraps at 0/0");
        end

        // threshold alternation inside the dead zone
        mpa_level = IN_ZONE;
        cycle();
        expected_thr = thr_hi_sel;
        for (int k = 0; k < 8; k++) begin
            cycle();
            expected_thr = !expected_thr;
            check_thr(expected_thr, "threshold alternates inside the dead zone");
            check(0, 0, "code holds inside the dead zone");
        end

        // saturation at 8/16
        load(8, 14);
        check(8, 14, "force 8/14");
        mpa_level = ABOVE_HI;
        cycles(3);
        check(8, 16, "fine up to 8/16");
        for (int k = 0; k < 20; k++) begin
            cycle();
            check(8, 16, "saturation at 8/16");
        end

        // force code clamp
        load(15, 31);
        check(8, 16, "force 15/31 clamps to 8/16");
        load(9, 17);
        check(8, 16, "force 9/17 clamps to 8/16");
        mpa_level = IN_ZONE;
        load(3, 5);
        check(3, 5, "force 3/5 loads as is");
        load(0, 20);
        check(0, 16, "force 0/20 clamps the fine count only");
        load(12, 2);
        check(8, 2, "force 12/2 clamps the coarse count only");

        // force loads every edge while high
        force_code = {4'd2, 5'd4};
        force_in = 1'b1;
        cycle();
        check(2, 4, "force loads 2/4");
        force_code = {4'd6, 5'd11};
        cycle();
        check(6, 11, "force follows force_code while high");
        freeze = 1'b1;
        force_code = {4'd1, 5'd1};
        cycle();
        check(1, 1, "force wins over freeze");
        force_in = 1'b0;
        freeze = 1'b0;

        // freeze holds
        load(4, 9);
        freeze = 1'b1;
        mpa_level = ABOVE_HI;
        vout_high = 1'b1;
        cycles(5);
        check(4, 9, "freeze holds against cmp_hi and fine up");
        vout_high = 1'b0;
        vout_low = 1'b1;
        cycles(5);
        check(4, 9, "freeze holds against cmp_lo");
        vout_low = 1'b0;
        mpa_level = BELOW_LO;
        cycles(5);
        check(4, 9, "freeze holds against fine down");

        // short release sheds nothing under freeze
        mpa_level = IN_ZONE;
        release_at(20.0, 3.0);
        check(4, 9, "3 ns release under freeze sheds nothing");

        // long release sheds under freeze
        // The edge that first sees the release keeps the code, and each edge
        // after it sheds one coarse unit, then halves the fine count.
        @(negedge clk);
        #10;
        start_release(420.0);
        expected_coarse = 4;
        expected_fine = 9;
        #1;
        check(4, 9, "release keeps the code without a clock edge");
        cycle();
        check(4, 9, "edge that first sees the release keeps the code");
        for (int k = 2; k <= 8; k++) begin
            cycle();
            shed_expected(expected_coarse, expected_fine);
            check(expected_coarse, expected_fine, $sformatf("shed under freeze at edge %0d", k));
        end
        cycles(3);
        check(0, 0, "sheds end with the release");
        freeze = 1'b0;
        cycles(40);

        // release width and phase
        // The code in the dead zone holds between sheds.
        begin
            real widths[$];
            real phases[$];
            int sheds, coarse, fine;
            widths = '{3.0, 20.0, 48.0, 50.0, 55.0, 100.0, 160.0, 250.0, 400.0};
            phases = '{1.0, 12.0, 25.0, 37.0, 49.0};
            foreach (widths[w])
                foreach (phases[n]) begin
                    load(3, 12);
                    release_at(phases[n], widths[w]);
                    sheds = sheds_expected(phases[n], widths[w]);
                    coarse = 3;
                    fine = 12;
                    for (int k = 0; k < sheds; k++)
                        shed_expected(coarse, fine);
                    check(coarse, fine, $sformatf("%.0f ns release %.0f ns after an edge, %0d sheds",
                                                  widths[w], phases[n], sheds));
                end
        end

        // release bursts
        // A release that rises again in every period sheds at each edge from
        // the second on, and one that skips a period sheds nothing.
        load(3, 12);
        for (int k = 0; k < 6; k++) begin
            @(negedge clk);
            #20;
            start_release(3.0);
        end
        cycles(2);
        check(0, 3, "six bursts in successive periods shed five times");
        load(3, 12);
        for (int k = 0; k < 4; k++) begin
            @(negedge clk);
            #20;
            start_release(3.0);
            cycle();
        end
        cycles(2);
        check(3, 12, "bursts in every other period shed nothing");
        cycles(40);

        // release under force
        // A release that sheds interrupts the force, which must be seen low
        // before it loads again. A short release leaves the force running.
        force_code = {4'd5, 5'd5};
        force_in = 1'b1;
        cycle();
        check(5, 5, "force loads 5/5");
        release_at(30.0, 3.0);
        check(5, 5, "3 ns release under force sheds nothing");
        release_at(30.0, 100.0);
        check(4, 5, "100 ns release under force sheds once");
        for (int k = 0; k < 10; k++) begin
            cycle();
            check(4, 5, "interrupted force does not reload");
        end
        release_at(30.0, 160.0);
        check(2, 5, "160 ns release under an interrupted force sheds twice");
        force_in = 1'b0;
        cycle();
        check(2, 5, "force low");
        force_in = 1'b1;
        cycle();
        check(5, 5, "new force edge reloads");
        force_in = 1'b0;

        // force that rises during a release
        cycles(40);
        @(negedge clk);
        #10;
        start_release(300.0);
        cycles(2);
        check(4, 5, "first shed before the force");
        force_in = 1'b1;
        cycles(5);
        check(0, 5, "force that rose during the release does not load");
        force_in = 1'b0;
        cycle();
        force_in = 1'b1;
        cycle();
        check(5, 5, "force edge after the release loads");
        force_in = 1'b0;
        cycles(40);

        // coarse block after a shed
        // The comparators show a low VOUT and MPA above I_hi only after the
        // first edge that sees the release, so that edge changes nothing.
        load(1, 0);
        #8;
        start_release(100.0);
        cycle();
        check(1, 0, "edge that first sees the release before the block");
        vout_low = 1'b1;
        mpa_level = ABOVE_HI;
        cycle();
        check(0, 0, "shed before the block");
        expected_coarse = 0;
        expected_fine = 0;
        for (int k = 1; k <= 32; k++) begin
            cycle();
            step_up_expected();
            check(expected_coarse, expected_fine, $sformatf("block cycle %0d adds no coarse unit", k));
        end
        cycle();
        expected_coarse++;
        check(expected_coarse, expected_fine, "coarse add after the block");
        cycle();
        expected_coarse++;
        check(expected_coarse, expected_fine, "second coarse add after the block");

        // no block after a release that shed nothing
        vout_low = 1'b0;
        load(2, 8);
        mpa_level = ABOVE_HI;
        cycles(2);
        release_at(30.0, 3.0);
        vout_low = 1'b1;
        cycle();
        check(3, code[4:0], "coarse add after a release that shed nothing");
        vout_low = 1'b0;
        mpa_level = IN_ZONE;
        cycle();

        // coarse add needs MPA last above I_hi
        vout_low = 1'b0;
        load(2, 8);
        mpa_level = IN_ZONE;
        cycles(3);
        vout_low = 1'b1;
        for (int k = 0; k < 6; k++) begin
            cycle();
            check(2, 8, "no coarse add with MPA inside the dead zone");
        end
        mpa_level = BELOW_LO;
        cycles(3);
        check(2, 5, "cmp_lo with MPA below I_lo lets the fine loop step down");
        mpa_level = ABOVE_HI;
        cycle();
        check(2, 5, "no coarse add on an evaluation against I_lo");
        check_thr(1'b1, "threshold moves to I_hi");
        cycle();
        check(3, 5, "coarse add once MPA was found above I_hi");
        cycles(4);
        check(7, 5, "coarse adds each cycle");
        cycle();
        check(8, 5, "coarse add to 8");
        cycle();
        check(8, 6, "no coarse add at 8, fine loop instead");
        vout_low = 1'b0;
        mpa_level = IN_ZONE;

        // cmp_hi removes coarse then fine
        load(2, 3);
        vout_high = 1'b1;
        vout_low = 1'b1;
        mpa_level = ABOVE_HI;
        cycle();
        check(1, 3, "cmp_hi removes a coarse unit before cmp_lo");
        cycle();
        check(0, 3, "cmp_hi removes the last coarse unit");
        for (int k = 2; k >= 0; k--) begin
            cycle();
            check(0, k, "cmp_hi removes a fine unit at coarse 0");
        end
        cycles(3);
        check(0, 0, "cmp_hi at 0/0 changes nothing");
        vout_high = 1'b0;
        vout_low = 1'b0;
        mpa_level = IN_ZONE;

        // droop units adopted at the third falling edge
        // ldo_droop turns on units above the code, and each code bit clears its
        // own droop latch once the code holds the unit.
        load(2, 3);
        cycles(3);
        droop_on = 8'b0001_1100;
        cycle();
        check(2, 3, "droop units in the synchroniser, edge one");
        cycle();
        check(2, 3, "droop units in the synchroniser, edge two");
        cycle();
        check(5, 3, "droop units adopted at the third edge");
        droop_on = '0;
        cycles(4);
        check(5, 3, "adopted code holds");

        // no CMP_LO add in the adopting cycle
        load(3, 3);
        mpa_level = ABOVE_HI;
        cycles(2);
        expected_coarse = code[8:5];
        expected_fine = code[4:0];
        droop_on = 8'b0011_1000;
        for (int k = 1; k <= 2; k++) begin
            cycle();
            step_up_expected();
            check(expected_coarse, expected_fine, "fine loop runs while droop units synchronise");
        end
        vout_low = 1'b1;
        cycle();
        check(6, expected_fine, "adoption with neither a CMP_LO add nor a fine step");
        droop_on = '0;
        cycle();
        check(7, expected_fine, "CMP_LO adds on the edge after the adoption");
        vout_low = 1'b0;
        mpa_level = IN_ZONE;

        // a gap in code OR droop is filled
        // A shed can drop a code unit under a latched droop unit, whose latch
        // lets go only once its own code bit is on.
        load(0, 3);
        cycles(3);
        droop_on = 8'b0011_1110;
        cycles(3);
        check(6, 3, "adoption fills the gap under the latched units");
        droop_on = '0;
        cycles(2);
        check(6, 3, "filled code holds");

        // droop units at a release
        // ldo_droop clears its latches a few gates after the release rises, so
        // the first edge after it adopts the units that were on then.
        load(0, 3);
        cycles(3);
        release_over_droop(8'b0011_1111, 5.0);
        #10;
        check_array(8'b0011_1111, "units on at a short release drive the array before the next edge");
        cycle();
        check(6, 3, "units on at a short release adopted at the next edge");
        cycles(3);
        check(6, 3, "no shed after a short release");

        // a release over two edges adopts, then sheds
        load(1, 3);
        cycles(3);
        release_over_droop(8'b0000_1110, 103.0);
        cycle();
        check(4, 3, "units on at a long release adopted at the first edge");
        cycle();
        check(3, 3, "the second edge sheds one of them");
        cycle();
        check(3, 3, "the units at the release are not adopted again");
        cycles(33);

        // two short releases between edges
        // The droop units of the first are taken, and two such periods in a
        // row shed.
        load(1, 3);
        cycles(3);
        release_over_droop(8'b0000_0110, 4.0);
        #15;
        start_release(4.0);
        cycle();
        check(3, 3, "units at the first of two releases adopted");
        #5;
        start_release(4.0);
        #20;
        start_release(4.0);
        cycle();
        check(2, 3, "two releases in each of two periods shed");
        cycles(34);

        // a shed takes one unit from the droop units at the release
        load(1, 3);
        cycles(3);
        #5;
        start_release(5.0);
        cycle();
        check(1, 3, "a short release with no droop unit changes nothing");
        release_over_droop(8'b0000_1110, 5.0);
        cycle();
        check(3, 3, "the shed takes one unit from code and droop together");
        cycles(34);

        // adoption during the block after a shed
        load(1, 0);
        #8;
        start_release(100.0);
        cycle();
        vout_low = 1'b1;
        mpa_level = ABOVE_HI;
        cycle();
        check(0, 0, "shed before the block");
        expected_coarse = 0;
        expected_fine = 0;
        for (int k = 1; k <= 32; k++) begin
            if (k == 4)
                droop_on = 8'b0000_0011;
            cycle();
            if (k == 6) begin
                expected_coarse = 2;
                droop_on = '0;
            end else
                step_up_expected();
            check(expected_coarse, expected_fine, $sformatf("block cycle %0d with droop units", k));
        end
        cycle();
        expected_coarse++;
        check(expected_coarse, expected_fine, "coarse add after the block with droop units");
        vout_low = 1'b0;
        mpa_level = IN_ZONE;

        // no adoption under FREEZE, an interrupted FORCE or TEST_MODE
        // The droop vector stays up here, although ldo_droop clears it under
        // each pin, so that the controller's own gate is what is checked.
        load(2, 2);
        freeze = 1'b1;
        droop_on = 8'b0000_1100;
        cycles(5);
        check(2, 2, "no adoption while FREEZE is high");
        droop_on = '0;
        cycles(2);
        freeze = 1'b0;
        cycles(3);
        check(2, 2, "no adoption after FREEZE once the droop vector fell");
        force_code = {4'd2, 5'd2};
        force_in = 1'b1;
        cycle();
        release_at(30.0, 100.0);
        droop_on = 8'b0000_0011;
        cycles(5);
        check(1, 2, "no adoption while an interrupted FORCE is high");
        droop_on = '0;
        cycles(2);
        force_in = 1'b0;
        cycles(3);
        load(2, 2);
        test_mode = 1'b1;
        droop_on = 8'b0000_1100;
        cycles(5);
        check(2, 2, "no adoption while TEST_MODE is high");
        droop_on = '0;
        cycles(2);
        test_mode = 1'b0;
        cycle();
        check(0, 0, "test mode fall clears the code after the droop check");

        // test mode exit clears the code
        load(4, 4);
        test_mode = 1'b1;
        cycles(4);
        check(4, 4, "code holds in test mode");
        test_mode = 1'b0;
        mpa_level = ABOVE_HI;
        cycle();
        check(0, 0, "test mode fall clears the code");
        cycle();
        check(0, 1, "code runs again after the test mode clear");
        mpa_level = IN_ZONE;

        // test mode masks release
        cycles(40);
        test_mode = 1'b1;
        cycle();
        force_code = {4'd8, 5'd16};
        force_in = 1'b1;
        cycle();
        check(8, 16, "full code forced in test mode");
        release_at(30.0, 3.0);
        check(8, 16, "release pulse ignored in test mode");
        release_in = 1'b1;
        cycles(5);
        check(8, 16, "release held high ignored in test mode");
        force_in = 1'b0;
        cycles(2);
        check(8, 16, "forced code holds in test mode after force falls");
        #3;
        test_mode = 1'b0;
        #1;
        check(8, 16, "release still high when test mode falls keeps the code until the edge");
        cycle();
        check(0, 0, "test mode fall clears with the release still high");
        cycles(2);
        check(0, 0, "release still high sheds nothing from 0/0");
        release_in = 1'b0;
        cycles(2);
        force_in = 1'b1;
        cycle();
        check(8, 16, "force edge after test mode loads");
        force_in = 1'b0;
        test_mode = 1'b1;
        cycle();
        test_mode = 1'b0;
        cycle();
        check(0, 0, "test mode fall clears without a release");

        // reset during operation
        load(6, 6);
        #5;
        rst_n = 1'b0;
        #1;
        check(0, 0, "reset clears at once without a clock edge");
        check_thr(1'b1, "reset selects I_hi");
        cycles(2);
        rst_n = 1'b1;
        vout_low = 1'b1;
        mpa_level = ABOVE_HI;
        cycles(2);
        check(0, 0, "reset held clear through the synchroniser");
        cycle();
        check(1, 0, "no coarse block after a reset");
        vout_low = 1'b0;

        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "controller check failed");
        $finish;
    end

    // watchdog
    initial begin
        #1ms;
        $display("FAIL watchdog: testbench did not finish");
        $display("failures = %0d", failures + 1);
        $fatal(1, "controller check timed out");
    end

endmodule
