`timescale 1ns/1ps

module wavdrop_ctrl_reset;

    localparam int MIXES = 128;
    localparam int HALF_PERIOD = 25;

    logic        clk;
    logic        rst_n;
    logic        release_in;
    logic        freeze;
    logic        force_in;
    logic        test_mode;
    logic        cmp_hi;
    logic        cmp_lo;
    logic        cmp_i;
    logic [8:0]  force_code;
    logic [7:0]  droop_on;
    logic [15:0] fine_on;
    logic [7:0]  coarse_on;
    logic        thr_hi_sel;
    logic [8:0]  code;

    int unknown_bits = 0;
    int checks = 0;
    int seed = 1;

    wavdrop_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .release_in(release_in),
        .freeze(freeze),
        .force_in(force_in),
        .test_mode(test_mode),
        .cmp_hi(cmp_hi),
        .cmp_lo(cmp_lo),
        .cmp_i(cmp_i),
        .force_code(force_code),
        .droop_on(droop_on),
        .fine_on(fine_on),
        .coarse_on(coarse_on),
        .thr_hi_sel(thr_hi_sel),
        .code(code)
    );

    // unknown output count
    task automatic check(input string label);
        logic [33:0] outputs;
        int count;
        outputs = {fine_on, coarse_on, thr_hi_sel, code};
        count = 0;
        for (int k = 0; k < 34; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                count++;
        checks++;
        if (count != 0) begin
            unknown_bits += count;
            $display("unknown at %.1f ns, %s: code=%b fine_on=%b coarse_on=%b thr_hi_sel=%b",
                     $realtime, label, code, fine_on, coarse_on, thr_hi_sel);
        end
    endtask

    // inputs from a mix number, every bit 0 or 1
    task automatic drive_known(input int mix);
        {release_in, freeze, force_in, test_mode, cmp_hi, cmp_lo, cmp_i} = mix[6:0];
        force_code = 9'((mix * 37 + 5) % 512);
        droop_on = 8'((mix * 29 + 3) % 256);
    endtask

    function automatic logic four_state(input int draw);
        case (draw & 3)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    // inputs that the reset overrides, each 0, 1, x or z
    task automatic drive_unknown();
        logic [23:0] levels;
        for (int k = 0; k < 24; k++)
            levels[k] = four_state($random(seed));
        {release_in, freeze, force_in, test_mode, cmp_hi, cmp_lo, cmp_i, force_code, droop_on} = levels;
    endtask

    task automatic tick(input string label);
        clk = 1'b1;
        #1;
        check({label, ", after a rising edge"});
        #(HALF_PERIOD - 1);
        clk = 1'b0;
        #1;
        check({label, ", after a falling edge"});
        #(HALF_PERIOD - 1);
    endtask

    // a forced code, so that the reset has something to clear
    task automatic load_code(input int mix);
        {release_in, freeze, test_mode, cmp_hi, cmp_lo, cmp_i} = '0;
        droop_on = '0;
        force_in = 1'b0;
        tick("before a forced code");
        force_code = 9'((mix * 53 + 177) % 512);
        force_in = 1'b1;
        tick("forced code");
    endtask

    // one reset on one mix
    // The reset asserts and ends away from the clock edges. Where the mix
    // leaves inputs unknown during the reset, they are known again before it ends.
    task automatic reset_on(input int mix, input logic unknown_inputs);
        string label;
        label = $sformatf("mix %0d%s", mix, unknown_inputs ? " with unknown inputs" : "");
        if (unknown_inputs)
            drive_unknown();
        else
            drive_known(mix);
        #5;
        rst_n = 1'b0;
        #1;
        check({label, ", reset asserted"});
        #(HALF_PERIOD - 6);
        tick({label, ", reset held"});
        tick({label, ", reset held"});
        drive_known(mix);
        #5;
        rst_n = 1'b1;
        #1;
        check({label, ", reset released"});
        #(HALF_PERIOD - 6);
        for (int k = 0; k < 3; k++)
            tick({label, ", after the reset"});
    endtask

    initial begin
        // power-up, every input unknown but the reset
        // RST_N falls just after time zero, because a level held from time
        // zero gives the RTL's asynchronous clear no event.
        clk = 1'bx;
        rst_n = 1'bx;
        drive_unknown();
        #0.5;
        rst_n = 1'b0;
        #0.5;
        check("power-up with the clock unknown, before any edge");
        clk = 1'bz;
        #1;
        check("power-up with the clock floating, before any edge");
        clk = 1'b0;
        #(HALF_PERIOD - 2);
        tick("power-up, reset held");
        tick("power-up, reset held");
        drive_known(0);
        #5;
        rst_n = 1'b1;
        #1;
        check("power-up, reset released");
        #(HALF_PERIOD - 6);
        tick("power-up, after the reset");
        tick("power-up, after the reset");

        // every mix of the control inputs, then with unknown inputs
        for (int mix = 0; mix < MIXES; mix++) begin
            load_code(mix);
            reset_on(mix, 1'b0);
        end
        for (int mix = 0; mix < MIXES; mix++) begin
            load_code(mix);
            reset_on(mix, 1'b1);
        end

        // a reset pulse while the clock stands unknown
        load_code(3);
        drive_unknown();
        clk = 1'bx;
        rst_n = 1'b0;
        #1;
        check("reset with the clock unknown");
        #10;
        clk = 1'b0;
        #1;
        check("reset held as the clock becomes known");
        drive_known(3);
        #5;
        rst_n = 1'b1;
        #1;
        check("reset released after the clock became known");
        #(HALF_PERIOD - 6);
        tick("after the reset with the clock unknown");

        $display("checks = %0d", checks);
        $display("unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
