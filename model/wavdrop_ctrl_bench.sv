`timescale 1ns/1ps

module wavdrop_ctrl_bench;

    localparam real VIN = 1.20;
    localparam real LIGHT = 0.5e-3;
    localparam real HEAVY = 20e-3;
    localparam real I_HI = 2.75e-3;
    localparam real I_LO = 1.00e-3;

    // MPA's zone, widened by the sensor's 5 % gain error
    localparam real ZONE_LOW = 0.95 * I_LO;
    localparam real ZONE_HIGH = 1.05 * I_HI;

    localparam logic [8:0] FULL = {4'd8, 5'd16};
    localparam int STILL_EDGES = 40;
    localparam real PERIOD = 50.0;

    real iload = LIGHT;
    real vout;
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic freeze = 1'b0;
    logic force_in = 1'b0;
    logic test_mode = 1'b0;
    logic [8:0] force_code = '0;
    logic [8:0] code;

    int failures = 0;
    real unit;

    wavdrop_model model (
        .vin(VIN),
        .iload(iload),
        .clk(clk),
        .rst_n(rst_n),
        .freeze(freeze),
        .force_in(force_in),
        .test_mode(test_mode),
        .force_code(force_code),
        .vout(vout),
        .code(code)
    );

    // 20 MHz clock, first rising edge at 25 ns
    initial begin
        #25;
        forever begin
            clk = 1'b1;
            #25;
            clk = 1'b0;
            #25;
        end
    end

    function automatic int units(input logic [8:0] value);
        return 10 * value[8:5] + value[4:0];
    endfunction

    function automatic string show(input logic [8:0] value);
        return $sformatf("%0d/%0d", value[8:5], value[4:0]);
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %.1f ns: %s", $realtime, message);
    endtask

    // fine loop and window steps
    // The expected code after one falling edge with no pin, reset or release
    // acting. A CMP_LO edge may add a coarse unit or fall through to the fine
    // loop, because its gate (MPA last above I_hi, no release block) is not
    // visible outside the controller.
    function automatic logic [8:0] loop_step(input logic [8:0] value, input logic high, input logic up,
                                             input logic down);
        logic [3:0] coarse;
        logic [4:0] fine;
        coarse = value[8:5];
        fine = value[4:0];
        if (high) begin
            if (coarse != 0)
                coarse--;
            else if (fine != 0)
                fine--;
        end else if (up) begin
            if (fine != 16)
                fine++;
            else if (coarse != 8) begin
                coarse++;
                fine = 7;
            end
        end else if (down) begin
            if (fine != 0)
                fine--;
            else if (coarse != 0) begin
                coarse--;
                fine = 9;
            end
        end
        return {coarse, fine};
    endfunction

    // one coarse unit a shed, then half the fine count, cleared below 4
    function automatic logic [8:0] shed_step(input logic [8:0] value);
        if (value[8:5] != 0)
            return {value[8:5] - 4'd1, value[4:0]};
        if (value[4:0] < 4)
            return '0;
        return {4'd0, value[4:0] >> 1};
    endfunction

    // edge monitor
    int releases = 0;
    logic release_rose = 1'b0;
    logic release_seen_last = 1'b0;
    int sheds = 0;
    logic clear_recent = 1'b0;
    int edges_since_clear = 0;
    logic test_mode_seen = 1'b0;
    int carries = 0;
    int borrows = 0;
    int floor_holds = 0;
    int ceiling_holds = 0;
    int removals = 0;
    int additions = 0;

    logic holding = 1'b0;
    logic [8:0] held;
    int hold_breaks = 0;
    int held_up = 0;
    int held_down = 0;

    // droop units
    // Falling edges are at whole periods. A unit that rises between two edges
    // is caught at the next one, passes the second flop at the edge after,
    // and must be adopted at the third. One that rises in the time slot of an
    // edge may be caught there or an edge later.
    logic [7:0] droop_pending = '0;
    int due_early[8];
    int due_late[8];
    real droop_lead[8];
    real first_rise = -1.0;
    int adoptions = 0;
    int adoptions_low = 0;
    int tied_rises = 0;
    real leads[$];

    for (genvar k = 0; k < 8; k++) begin : droop_watch
        always @(posedge model.droop_on[k]) begin
            real periods;
            periods = $realtime / PERIOD;
            if (periods - $floor(periods) < 1e-5) begin
                due_early[k] = int'($floor(periods)) + 2;
                due_late[k] = due_early[k] + 1;
                droop_lead[k] = 0.0;
                tied_rises++;
            end else begin
                due_early[k] = int'($ceil(periods)) + 2;
                due_late[k] = due_early[k];
                droop_lead[k] = $ceil(periods) * PERIOD - $realtime;
            end
            droop_pending[k] = 1'b1;
            if (first_rise < 0.0)
                first_rise = $realtime;
        end

        // make before break: only the unit's own code bit or a clear ends its droop drive
        always @(negedge model.droop_on[k]) begin
            if (!model.coarse_on[k] && !model.droop_clear)
                fail($sformatf("droop unit %0d let go before the code held it", k));
            droop_pending[k] = 1'b0;
        end
    end

    // units held, counted to the highest, since the controller fills a gap
    function automatic int highest(input logic [7:0] units);
        int count;
        count = 0;
        for (int k = 0; k < 8; k++)
            if (units[k])
                count = k + 1;
        return count;
    endfunction

    // The controller takes the droop units that are on as the first release
    // after an edge rises, keeps them on the array, and the edge after it holds
    // them with the code's own.
    logic [7:0] droop_at_release = '0;

    always @(posedge model.release_flag) begin
        releases++;
        if (!release_rose)
            droop_at_release = model.droop_on;
        release_rose = 1'b1;
    end

    always @(negedge rst_n)
        clear_recent = 1'b1;

    always @(negedge clk) begin : edge_monitor
        logic [8:0] previous, stepped, added;
        logic high, low, up, down, quiet, cleared, seen, shed;
        logic [15:0] fine_expected;
        logic [7:0] coarse_expected;
        logic [7:0] pending, must_units, may_units, captured;
        int edge_index, must, may, held_count;

        previous = code;
        high = model.cmp_hi;
        low = model.cmp_lo;
        up = model.thr_hi_sel && model.cmp_i;
        down = !model.thr_hi_sel && !model.cmp_i;
        quiet = !freeze && !force_in && !(test_mode_seen && !test_mode);
        cleared = clear_recent;
        clear_recent = !rst_n;
        edges_since_clear = cleared ? 0 : edges_since_clear + 1;

        // An edge sees the release when it is asserted there or rose since the
        // edge before, and the second of two edges that see it sheds. A reset
        // and a test-mode fall clear the code ahead of a shed.
        seen = release_rose || model.release_flag;
        captured = release_rose ? droop_at_release : '0;
        release_rose = 1'b0;
        shed = seen && release_seen_last && edges_since_clear >= 2 && !(test_mode_seen && !test_mode);
        release_seen_last = seen && rst_n;
        test_mode_seen = test_mode;
        edge_index = int'($realtime / PERIOD);
        pending = droop_pending;
        must_units = previous[8:5] == 0 ? 8'd0 : 8'hff >> (8 - previous[8:5]);
        must_units = must_units | captured;
        held_count = highest(must_units);
        may_units = must_units;
        for (int k = 0; k < 8; k++)
            if (pending[k]) begin
                if (due_late[k] <= edge_index)
                    must_units[k] = 1'b1;
                if (due_early[k] <= edge_index)
                    may_units[k] = 1'b1;
            end
        must = highest(must_units);
        may = highest(may_units);
        #1;

        // outputs known and decoded
        // A release since the edge puts the units it found on the array too.
        for (int k = 0; k < 16; k++)
            fine_expected[k] = code[4:0] > k;
        for (int k = 0; k < 8; k++)
            coarse_expected[k] = code[8:5] > k || (release_rose && droop_at_release[k]);
        if ((^{code, model.fine_on, model.coarse_on, model.thr_hi_sel}) === 1'bx)
            fail($sformatf("unknown controller output, code=%b fine_on=%b coarse_on=%b thr_hi_sel=%b",
                           code, model.fine_on, model.coarse_on, model.thr_hi_sel));
        else if (model.fine_on !== fine_expected || model.coarse_on !== coarse_expected)
            fail($sformatf("drivers disagree with code %s: fine_on=%b coarse_on=%b",
                           show(code), model.fine_on, model.coarse_on));

        // reference step
        // The synchroniser holds the code clear for two edges after a reset,
        // and the edge after a test-mode fall clears it. A shed comes ahead of
        // FORCE, FREEZE, adoption and the loop.
        // droop adoption
        // The adopting edge takes the droop's units into the coarse code, keeps
        // the fine code and makes no CMP_LO addition.
        // A shed takes one unit from those that the code and the droop units
        // at the release hold together.
        if (shed) begin
            stepped = shed_step(previous);
            if (!freeze && !force_in && !test_mode && held_count > previous[8:5])
                stepped = {4'(held_count - 1), previous[4:0]};
            if (code !== stepped)
                fail($sformatf("shed from %s gave %s, expected %s", show(previous), show(code), show(stepped)));
            sheds++;
        end else if (quiet && edges_since_clear >= 2 && (^code) !== 1'bx && may > previous[8:5]
                && (must > previous[8:5] || code[8:5] > previous[8:5])) begin
            if (code[4:0] !== previous[4:0] || code[8:5] < must || code[8:5] > may)
                fail($sformatf("droop adoption from %s with cmp_lo=%b gave %s, expected coarse %0d to %0d, fine %0d",
                               show(previous), low, show(code), must, may, previous[4:0]));
            adoptions++;
            adoptions_low += low;
            for (int k = previous[8:5]; k < code[8:5] && k < 8; k++)
                if (pending[k])
                    leads.push_back(droop_lead[k]);
        end else if (quiet && edges_since_clear >= 2 && (^code) !== 1'bx) begin
            stepped = loop_step(previous, high, up, down);
            added = {previous[8:5] + 4'd1, previous[4:0]};
            if (code !== stepped && !(low && !high && previous[8:5] != 8 && code === added))
                fail($sformatf("edge from %s with cmp_hi=%b cmp_lo=%b up=%b down=%b gave %s, expected %s",
                               show(previous), high, low, up, down, show(code), show(stepped)));
            else if (high && code !== previous)
                removals++;
            else if (code !== stepped)
                additions++;
            else if (!high) begin
                if (up && previous[4:0] == 16 && previous[8:5] != 8)
                    carries++;
                if (down && previous[4:0] == 0 && previous[8:5] != 0)
                    borrows++;
                if (down && previous == 0)
                    floor_holds++;
                if (up && previous == FULL)
                    ceiling_holds++;
            end
        end

        // held code
        if (holding) begin
            if (code !== held) begin
                if (hold_breaks == 0)
                    $display("note: held code %s became %s at %.1f ns", show(held), show(code), $realtime);
                hold_breaks++;
            end
            held_up += up;
            held_down += down;
        end
    end

    // one falling edge, then inputs may change
    task automatic cycle();
        @(negedge clk);
        #2;
    endtask

    task automatic cycles(input int count);
        repeat (count) cycle();
    endtask

    // halfway between a falling and a rising edge
    task automatic mid_low();
        @(negedge clk);
        #12;
    endtask

    // load ramp in the model's time step
    task automatic move_load(input real target, input real duration_ns);
        real start;
        int steps;
        start = iload;
        steps = duration_ns < 0.1 ? 1 : int'(duration_ns / 0.1);
        for (int k = 1; k <= steps; k++) begin
            #0.1;
            iload = start + (target - start) * k / steps;
        end
    endtask

    task automatic expect_code(input logic [8:0] value, input string label);
        if (code !== value)
            fail($sformatf("%s: code %s, expected %s", label, show(code), show(value)));
    endtask

    task automatic begin_hold();
        held = code;
        hold_breaks = 0;
        held_up = 0;
        held_down = 0;
        holding = 1'b1;
    endtask

    task automatic end_hold(input string label);
        holding = 1'b0;
        if (hold_breaks != 0)
            fail($sformatf("%s: code %s not held on %0d edges", label, show(held), hold_breaks));
    endtask

    // code still for STILL_EDGES edges
    task automatic settle(input string label, input int limit);
        logic [8:0] last;
        int still;
        last = code;
        still = 0;
        for (int k = 0; k < limit && still < STILL_EDGES; k++) begin
            cycle();
            if (code === last)
                still++;
            else begin
                still = 0;
                last = code;
            end
        end
        if (still < STILL_EDGES)
            fail($sformatf("%s: code still moving after %0d edges, at %s", label, limit, show(code)));
    endtask

    // code held and MPA inside the zone
    task automatic dead_zone(input string label, input int edges);
        real lowest, highest;
        lowest = model.i_pass;
        highest = model.i_pass;
        begin_hold();
        for (int k = 0; k < edges; k++) begin
            #25;
            lowest = model.i_pass < lowest ? model.i_pass : lowest;
            highest = model.i_pass > highest ? model.i_pass : highest;
            cycle();
        end
        end_hold({label, ", dead zone"});
        if (lowest < ZONE_LOW || highest > ZONE_HIGH)
            fail($sformatf("%s: MPA between %.3f and %.3f mA, outside the dead zone", label,
                           lowest * 1e3, highest * 1e3));
        $display("%s: code %s, MPA %.3f to %.3f mA, array %.3f mA", label, show(code), lowest * 1e3,
                 highest * 1e3, model.i_array * 1e3);
    endtask

    // release detector within a bounded wait
    task automatic wait_release(input string label);
        logic seen;
        seen = 1'b0;
        for (int k = 0; k < 4000 && !seen; k++) begin
            #0.5;
            seen = model.release_flag;
        end
        if (!seen)
            fail({label, ": the load release did not assert the release detector"});
    endtask

    // fine unit from the settled array, for the loads of the forced codes
    task automatic measure_unit();
        if (units(code) == 0) begin
            fail("20 mA: the array is idle");
            unit = 0.9e-3;
        end else
            unit = model.i_array / units(code);
        $display("fine unit %.3f mA from the array at %s", unit * 1e3, show(code));
    endtask

    initial begin
        logic [8:0] settled;
        int count_before;
        real lowest;

        // reset before the first clock edge
        // RST_N falls just after time zero, because a level held from time
        // zero gives the asynchronous clear no event.
        #0.001;
        rst_n = 1'b0;
        #10;
        if ((^{code, model.thr_hi_sel}) === 1'bx || code !== 0 || model.thr_hi_sel !== 1'b1)
            fail($sformatf("reset before any clock edge: code=%b thr_hi_sel=%b", code, model.thr_hi_sel));
        #100;
        rst_n = 1'b1;
        cycle();
        expect_code(0, "first edge after reset");
        cycle();
        expect_code(0, "second edge after reset");

        // light load saturates at 0/0
        count_before = floor_holds;
        begin_hold();
        cycles(100);
        end_hold("light load");
        expect_code(0, "light load");
        if (floor_holds == count_before)
            fail("light load: MPA never read below I_lo at 0/0");

        // droop adoption at every clock phase
        // A first step from the light load gives the delay from the step to
        // the first droop unit. Each later step is placed so that its first
        // unit rises a set lead before a falling edge, and a release at the
        // light load clears the code between steps.
        begin
            real targets[$];
            real delay, start, edge_time;
            int misses, cut_short, releases_before;
            targets = '{25.0, 0.0, 0.1, 0.3, 0.6, 1.0, 2.5, 5.0, 10.0, 15.0, 20.0, 30.0, 35.0, 40.0, 45.0,
                        48.0, 49.5, 49.8, 49.9};
            delay = 0.0;
            misses = 0;
            cut_short = 0;
            foreach (targets[n]) begin
                for (int k = 0; k < 400 && !(model.droop_armed && code === 0 && !model.release_flag); k++)
                    cycle();
                cycles(4);
                if (!model.droop_armed || code !== 0) begin
                    fail($sformatf("droop step %0d: path not armed at code 0 before the step", n));
                    break;
                end
                @(negedge clk);
                edge_time = $realtime + 2 * PERIOD;
                start = n == 0 ? $realtime + 10.0 : edge_time - targets[n] - delay;
                while (start < $realtime + 1.0)
                    start += PERIOD;
                #(start - $realtime);
                first_rise = -1.0;
                releases_before = releases;
                move_load(HEAVY, 10);
                cycles(8);
                if (releases != releases_before)
                    cut_short++;
                if (first_rise < 0.0)
                    misses++;
                else if (n == 0)
                    delay = first_rise - start;
                move_load(LIGHT, 10);
                wait_release($sformatf("droop step %0d", n));
                cycles(40);
                expect_code(0, $sformatf("droop step %0d, light load after the release", n));
            end
            if (misses != 0)
                fail($sformatf("%0d of %0d load steps did not trip the droop path", misses, targets.size()));
            if (cut_short != 0)
                fail($sformatf("%0d of %0d load steps to 20 mA fired the release within eight edges of the step",
                               cut_short, targets.size()));
        end
        begin
            real nearest, farthest;
            int phase_bins;
            logic [9:0] covered;
            covered = '0;
            nearest = PERIOD;
            farthest = 0.0;
            foreach (leads[n]) begin
                covered[int'($floor(leads[n] / 5.0)) > 9 ? 9 : int'($floor(leads[n] / 5.0))] = 1'b1;
                nearest = leads[n] < nearest ? leads[n] : nearest;
                farthest = leads[n] > farthest ? leads[n] : farthest;
            end
            phase_bins = $countones(covered);
            $display("droop adoptions %0d, %0d with CMP_LO high, units rising %.2f to %.2f ns before a falling edge, %0d of 10 phase bins, %0d rises on an edge",
                     adoptions, adoptions_low, nearest, farthest, phase_bins, tied_rises);
            // In these closed-loop steps VOUT is back above VOUT_LOW by the adopting edge, so CMP_LO is not high
            // there; tests/ctrl/wavdrop_ctrl_check.sv drives an adoption with CMP_LO high on the controller alone.
            if (phase_bins != 10 || nearest > 0.5 || farthest < 49.5)
                fail("droop adoption: the steps did not cover every clock phase");
        end

        // dead zone with the array idle
        move_load(2e-3, 10);
        cycles(20);
        dead_zone("2 mA, array idle", 60);
        expect_code(0, "2 mA, array idle");

        // load step to the dead zone at 20 mA
        move_load(LIGHT, 10);
        cycles(40);
        move_load(HEAVY, 10);
        settle("step to 20 mA", 400);
        dead_zone("20 mA after the step", 100);
        measure_unit();

        // borrow on a falling ramp
        count_before = borrows;
        move_load(12e-3, 10000);
        settle("ramp down to 12 mA", 200);
        dead_zone("12 mA", 60);
        move_load(3e-3, 10000);
        settle("ramp down to 3 mA", 200);
        dead_zone("3 mA", 60);
        if (borrows == count_before)
            fail("ramp from 20 to 3 mA: no borrow to fine 9");

        // carry on a rising ramp
        count_before = carries;
        move_load(HEAVY, 20000);
        settle("ramp up to 20 mA", 200);
        dead_zone("20 mA after the ramp", 60);
        if (carries == count_before)
            fail("ramp from 3 to 20 mA: no carry to fine 7");

        // saturation at 8/16
        // The ramp stops once the code is full and goes 3 mA further, so that
        // MPA stays above I_hi whatever the units' spread.
        count_before = ceiling_holds;
        for (int k = 0; k < 60000 && code !== FULL; k++) begin
            #1;
            iload += 3e-6;
        end
        if (code !== FULL)
            fail($sformatf("rising load to %.1f mA: code %s never reached 8/16", iload * 1e3, show(code)));
        $display("code full at %.1f mA", iload * 1e3);
        move_load(iload + 3e-3, 1000);
        begin_hold();
        cycles(100);
        end_hold("load beyond full code");
        if (ceiling_holds == count_before)
            fail("load beyond full code: MPA never read above I_hi at 8/16");
        move_load(HEAVY, 30000);
        settle("ramp back to 20 mA", 400);

        // freeze against load changes
        // The fall stops short of cutting MPA off, because a release sheds
        // through FREEZE.
        settled = code;
        count_before = releases;
        mid_low();
        freeze = 1'b1;
        begin_hold();
        move_load(HEAVY + 4e-3, 100);
        cycles(40);
        move_load(HEAVY + 4e-3 - (model.i_pass - 0.5e-3), 1000);
        cycles(40);
        end_hold("FREEZE");
        if (held_up == 0 || held_down == 0)
            fail($sformatf("FREEZE: MPA was read %0d times above I_hi and %0d times below I_lo, both needed",
                           held_up, held_down));
        if (releases != count_before)
            fail("FREEZE: a release acted during the hold");
        freeze = 1'b0;
        cycles(5);
        if (units(code) >= units(settled))
            fail($sformatf("FREEZE low with MPA below I_lo: code %s did not step down from %s",
                           show(code), show(settled)));
        move_load(HEAVY, 2000);
        settle("20 mA after FREEZE", 200);

        // single-event pulses at the release detector
        // The release is forced high for a few ns at several phases against
        // the falling edge, as a single-event pulse at the pass gate would
        // fire it. Such a pulse sheds nothing. A longer one can leave VOUT
        // high once the array returns, and a release that this fires at a
        // second edge may shed once.
        begin
            real widths[$];
            real phases[$];
            int releases_before, followed;
            widths = '{3.0, 20.0, 45.0};
            phases = '{2.0, 15.0, 30.0, 46.0, 49.5};
            followed = 0;
            foreach (widths[w])
                foreach (phases[n]) begin
                    settled = code;
                    count_before = sheds;
                    releases_before = releases;
                    @(negedge clk);
                    #(phases[n]);
                    force model.release_flag = 1'b1;
                    #(widths[w]);
                    release model.release_flag;
                    cycles(3);
                    if (releases - releases_before > 1) begin
                        followed++;
                        $display("%.0f ns pulse %.1f ns after an edge: %0d releases after it, %0d sheds, code %s from %s",
                                 widths[w], phases[n], releases - releases_before - 1, sheds - count_before,
                                 show(code), show(settled));
                        if (widths[w] < 5.0)
                            fail($sformatf("%.0f ns pulse %.1f ns after an edge fired a release after it",
                                           widths[w], phases[n]));
                    end else if (sheds != count_before || units(code) + 2 < units(settled))
                        fail($sformatf("%.0f ns pulse %.1f ns after an edge: code %s from %s, %0d sheds",
                                       widths[w], phases[n], show(code), show(settled), sheds - count_before));
                    settle($sformatf("20 mA after a %.0f ns pulse", widths[w]), 400);
                end
            $display("single-event pulses: %0d of %0d followed by a release", followed, widths.size() * phases.size());
            // The forced release sheds once. The array's return can fire a
            // release of the model's own, which sheds again if it is still
            // seen at the edge after the forced one's shed.
            settled = code;
            count_before = sheds;
            releases_before = releases;
            @(negedge clk);
            #10;
            force model.release_flag = 1'b1;
            #100;
            release model.release_flag;
            cycles(2);
            if (releases - releases_before > 1) begin
                if (sheds == count_before)
                    fail("100 ns release at 20 mA and the release after it: no shed");
            end else if (sheds - count_before != 1)
                fail($sformatf("100 ns release at 20 mA: %0d sheds, expected 1", sheds - count_before));
            $display("100 ns release at 20 mA: %0d releases after it, %0d sheds, code %s from %s",
                     releases - releases_before - 1, sheds - count_before, show(code), show(settled));
            settle("20 mA after a 100 ns release", 400);
        end

        // load release sheds through FREEZE
        // FREEZE holds the code against the loop, so the sheds alone must take
        // the array below the light load before the release stops firing.
        settled = code;
        count_before = sheds;
        mid_low();
        freeze = 1'b1;
        move_load(LIGHT, 10);
        wait_release("release with FREEZE high");
        #1;
        expect_code(settled, "release with FREEZE high, at once");
        cycles(40);
        begin_hold();
        cycles(40);
        end_hold("release with FREEZE high, code shed");
        if (units(code) * unit > LIGHT || sheds == count_before)
            fail($sformatf("release with FREEZE high: code %s after %0d sheds from %s", show(code),
                           sheds - count_before, show(settled)));
        $display("release with FREEZE high: %0d sheds from %s to %s", sheds - count_before, show(settled), show(code));
        freeze = 1'b0;
        cycles(20);
        expect_code(0, "FREEZE low at light load");
        move_load(HEAVY, 10);
        settle("step to 20 mA after the FREEZE release", 400);

        // load release sheds through FORCE
        // A force that a shed interrupted is not loaded again while FORCE stays high.
        settled = code;
        force_code = settled;
        count_before = sheds;
        mid_low();
        force_in = 1'b1;
        cycles(3);
        expect_code(settled, "FORCE of the settled code");
        move_load(LIGHT, 10);
        wait_release("release with FORCE high");
        #1;
        expect_code(settled, "release with FORCE high, at once");
        cycles(40);
        begin_hold();
        cycles(20);
        end_hold("release with FORCE high, force not reloaded");
        if (units(code) * unit > LIGHT || sheds == count_before)
            fail($sformatf("release with FORCE high: code %s after %0d sheds from %s", show(code),
                           sheds - count_before, show(settled)));
        mid_low();
        force_in = 1'b0;
        cycles(20);
        expect_code(0, "FORCE low at light load");
        move_load(HEAVY, 10);
        settle("step to 20 mA after the FORCE release", 400);

        // test mode exit clears the code
        settled = code;
        mid_low();
        test_mode = 1'b1;
        cycles(10);
        expect_code(settled, "TEST_MODE high at 20 mA");
        mid_low();
        test_mode = 1'b0;
        cycle();
        expect_code(0, "TEST_MODE fall");
        settle("20 mA after TEST_MODE", 400);
        dead_zone("20 mA after TEST_MODE", 40);

        // force clamp in test mode
        // Each load moves with the forced code, to its array current plus
        // 2 mA, as a tester would hold VOUT.
        mid_low();
        test_mode = 1'b1;
        force_in = 1'b1;
        begin
            logic [8:0] raw[5];
            logic [8:0] clamped[5];
            raw = '{{4'd15, 5'd31}, {4'd9, 5'd17}, {4'd12, 5'd3}, {4'd2, 5'd25}, {4'd1, 5'd5}};
            clamped = '{FULL, FULL, {4'd8, 5'd3}, {4'd2, 5'd16}, {4'd1, 5'd5}};
            for (int k = 0; k < 5; k++) begin
                mid_low();
                force_code = raw[k];
                @(negedge clk);
                move_load(unit * units(clamped[k]) + 2e-3, 10);
                expect_code(clamped[k], $sformatf("FORCE %0d/%0d", raw[k][8:5], raw[k][4:0]));
                cycles(3);
                expect_code(clamped[k], $sformatf("FORCE %0d/%0d held", raw[k][8:5], raw[k][4:0]));
            end
        end

        // release masked in test mode
        // The load falls 2 mA below the array's current, which cuts MPA off
        // and lifts VOUT by some tens of mV only.
        count_before = releases;
        mid_low();
        begin_hold();
        move_load(model.i_array - 2e-3, 10);
        lowest = model.i_pass;
        for (int k = 0; k < 10; k++) begin
            cycle();
            lowest = model.i_pass < lowest ? model.i_pass : lowest;
        end
        end_hold("load release in test mode");
        if (lowest > 0.1 * I_LO || releases != count_before)
            fail($sformatf("load release in test mode: MPA down to %.3f mA, %0d releases", lowest * 1e3,
                           releases - count_before));

        // test mode exit with MPA still cut off
        // The release fires as TEST_MODE falls and the code holds until the
        // edge, which clears it.
        settled = code;
        mid_low();
        test_mode = 1'b0;
        #1;
        if (model.i_pass < 0.1 * I_LO && model.release_flag)
            expect_code(settled, "TEST_MODE fall with MPA cut off, at once");
        else
            fail("TEST_MODE fall: MPA no longer cut off or no release");
        cycle();
        expect_code(0, "TEST_MODE fall with MPA cut off");

        // The loop may start again, one fine or one coarse unit an edge, but
        // the force that the clear interrupted must not reload.
        for (int k = 1; k <= 20; k++) begin
            logic [8:0] last;
            last = code;
            cycle();
            if (units(code) > units(last) && units(code) != units(last) + 1 && units(code) != units(last) + 10) begin
                fail($sformatf("TEST_MODE fall with FORCE still high: code %s from %s %0d edges after the clear",
                               show(code), show(last), k));
                break;
            end
        end
        mid_low();
        force_in = 1'b0;
        move_load(HEAVY, 2000);
        settle("20 mA after test mode", 400);
        dead_zone("20 mA after test mode", 40);

        // window removal in test mode
        // A code forced two coarse units above the load lifts VOUT past
        // 0.85 V with the release masked, and once FORCE falls CMP_HI removes
        // coarse units.
        count_before = removals;
        settled = code;
        mid_low();
        test_mode = 1'b1;
        force_code = {settled[8:5] > 6 ? 4'd8 : settled[8:5] + 4'd2, settled[4:0]};
        force_in = 1'b1;
        cycles(4);
        mid_low();
        force_in = 1'b0;
        cycles(10);
        if (removals == count_before)
            fail($sformatf("CMP_HI in test mode: no unit removed from the forced %s", show(force_code)));
        mid_low();
        test_mode = 1'b0;
        cycle();
        expect_code(0, "TEST_MODE fall after CMP_HI");
        settle("20 mA after CMP_HI", 400);

        // reset during operation
        mid_low();
        rst_n = 1'b0;
        #1;
        expect_code(0, "RST_N low, at once");
        if (model.thr_hi_sel !== 1'b1)
            fail("RST_N low: the threshold is not I_hi");
        begin_hold();
        cycles(3);
        end_hold("RST_N held low");
        mid_low();
        rst_n = 1'b1;
        cycle();
        expect_code(0, "first edge after RST_N");
        cycle();
        expect_code(0, "second edge after RST_N");
        cycles(10);
        if (code === 0)
            fail("20 mA after RST_N: the code did not start");
        settle("20 mA after RST_N", 400);
        dead_zone("20 mA after RST_N", 40);

        $display("carries %0d, borrows %0d, holds at 0/0 %0d, holds at 8/16 %0d", carries, borrows,
                 floor_holds, ceiling_holds);
        $display("releases %0d, sheds %0d", releases, sheds);
        $display("CMP_HI removals %0d, CMP_LO coarse additions %0d", removals, additions);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
