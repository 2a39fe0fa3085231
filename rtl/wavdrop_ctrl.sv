`timescale 1ns/1ps

module wavdrop_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        release_in,
    input  logic        freeze,
    input  logic        force_in,
    input  logic        test_mode,
    input  logic        cmp_hi,
    input  logic        cmp_lo,
    input  logic        cmp_i,
    input  logic [8:0]  force_code,
    input  logic [7:0]  droop_on,
    output logic [15:0] fine_on,
    output logic [7:0]  coarse_on,
    output logic        thr_hi_sel,
    output logic [8:0]  code
);

    localparam logic [3:0] COARSE_MAX = 4'd8;
    localparam logic [4:0] FINE_MAX = 5'd16;
    localparam logic [4:0] FINE_AFTER_CARRY = 5'd7;
    localparam logic [4:0] FINE_AFTER_BORROW = 5'd9;
    localparam logic [5:0] BLOCK_CYCLES = 6'd32;
    localparam logic [4:0] FINE_CLEARED = 5'd4;

    logic [3:0] coarse;
    logic [4:0] fine;
    logic [1:0] reset_sync;
    logic       reset_hold;
    logic [1:0] release_rises;
    logic [1:0] release_rises_seen;
    logic       release_seen;
    logic       release_seen_last;
    logic       shed_now;
    logic [5:0] block_count;
    logic       above_hi;
    logic       above_hi_now;
    logic       force_armed;
    logic       test_mode_last;
    logic       test_mode_fall;
    logic       clear_now;
    logic       add_allowed;
    logic [3:0] force_coarse;
    logic [4:0] force_fine;
    logic [7:0] droop_meta;
    logic [7:0] droop_sync;
    logic [7:0] droop_at_release;
    logic [7:0] kept_units;
    logic       release_new;
    logic [7:0] held_units;
    logic [3:0] held_count;
    logic       adopt_now;

    // reset clear
    // The code flops clear at once while rst_n is low, and the synchroniser
    // holds the clear for two falling edges after it ends.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b11;
        else
            reset_sync <= {reset_sync[0], 1'b0};
    end

    assign reset_hold = reset_sync[1];

    // release seen at each falling edge
    // rel_n turns the array off in the analog while the release is asserted,
    // and the code flops never clear on it. An edge sees the release when it
    // is asserted there or has risen since the edge before, and the second of
    // two successive edges that see it sheds. A single-event pulse of a few
    // ns is seen at one edge and sheds nothing, and a release held for about
    // 100 ns sheds once. Test mode masks the release detector, so a forced
    // full code can be held with VOUT driven from outside.
    wire release_set = release_in && !test_mode;

    // The releases are counted in a two-bit Gray code, so that two or three
    // short releases within one period are still seen, and an edge that
    // samples the count while it steps reads either the old or the new count.
    always_ff @(posedge release_set or negedge rst_n) begin
        if (!rst_n)
            release_rises <= '0;
        else
            release_rises <= {release_rises[0], !release_rises[1]};
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_rises_seen <= '0;
            release_seen_last <= 1'b0;
        end else begin
            release_rises_seen <= release_rises;
            release_seen_last <= release_seen;
        end
    end

    assign release_new = release_rises != release_rises_seen;
    assign release_seen = release_set || release_new;

    // release_seen is asynchronous to the clock. A release that starts within
    // a setup time of an edge, one period after an earlier release, can split
    // the code flops between the shed and the loop step.
    assign shed_now = release_seen && release_seen_last && !reset_hold;

    // coarse block after a shed
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            block_count <= '0;
        else if (shed_now)
            block_count <= BLOCK_CYCLES;
        else if (block_count != '0)
            block_count <= block_count - 6'd1;
    end

    // force edge arming
    // A force that a shed or a clear interrupted must be seen low once before
    // it loads again, or it would put back the code that the release shed.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            force_armed <= 1'b0;
        else if (clear_now || shed_now)
            force_armed <= !force_in;
        else if (!force_in)
            force_armed <= 1'b1;
    end

    // test mode exit
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            test_mode_last <= 1'b0;
        else
            test_mode_last <= test_mode;
    end

    assign test_mode_fall = test_mode_last && !test_mode;

    // current flag and threshold
    // The evaluation just made counts as the last one. Against I_lo only a
    // result below I_lo says anything about I_hi.
    always_comb begin
        if (thr_hi_sel)
            above_hi_now = cmp_i;
        else
            above_hi_now = cmp_i && above_hi;
    end

    // The threshold stays on the one that tripped and alternates otherwise,
    // which leaves it equal to the last cmp_i.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            above_hi <= 1'b0;
            thr_hi_sel <= 1'b1;
        end else begin
            above_hi <= above_hi_now;
            thr_hi_sel <= cmp_i;
        end
    end

    // droop synchroniser
    // droop_on comes from ldo_droop's latches, asynchronous to the clock. A
    // release clears both the latches and these flops.
    wire droop_clear = !rst_n || release_set;

    always_ff @(negedge clk or posedge droop_clear) begin
        if (droop_clear) begin
            droop_meta <= '0;
            droop_sync <= '0;
        end else begin
            droop_meta <= droop_on;
            droop_sync <= droop_meta;
        end
    end

    // droop units at the release
    // A release clears ldo_droop's latches five gates after it rises, which is
    // this capture's hold margin, so the units on at its rising edge are what
    // the droop path carried. They stay on the array, and the first edge
    // after the release holds them in the code. A shed then takes one unit
    // from them, where clearing them all would leave MPA alone with a load it
    // may not carry. Only the first release after an edge is taken, since the
    // droop path stays blocked from then until the next falling edge and a
    // later release finds no unit on.
    always_ff @(posedge release_set or negedge rst_n) begin
        if (!rst_n)
            droop_at_release <= '0;
        else if (release_rises == release_rises_seen)
            droop_at_release <= droop_on;
    end

    // units held by code or droop
    // coarse_on carries the units kept at a release. The count runs to the
    // highest unit held. A latch lets go only once its own code bit is on, so
    // a gap, where a shed dropped a code unit under a latched one, is filled
    // and never left to hold the latches above it.
    assign held_units = coarse_on | droop_sync;

    always_comb begin
        held_count = '0;
        for (int k = 0; k < 8; k++)
            if (held_units[k])
                held_count = 4'(k + 1);
    end

    // ldo_droop is disarmed under FORCE and TEST_MODE, and a shed and FREEZE
    // come first in the code update below.
    assign adopt_now = held_count > coarse && !force_in && !test_mode;

    // force code clamp
    assign force_coarse = (force_code[8:5] > COARSE_MAX) ? COARSE_MAX : force_code[8:5];
    assign force_fine = (force_code[4:0] > FINE_MAX) ? FINE_MAX : force_code[4:0];

    // code update
    // A shed takes one coarse unit from those that the code and the droop
    // path hold, and once coarse is 0 it halves the fine count, so that a load
    // that fell only a little is never left to MPA alone. Below four fine
    // units it clears them, since MPA carries that much at every corner. A
    // shed acts ahead of FORCE and FREEZE, since a held code that the load no
    // longer takes would keep the release asserted.
    assign clear_now = reset_hold || test_mode_fall;
    assign add_allowed = above_hi_now && block_count == '0 && coarse != COARSE_MAX;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse <= '0;
            fine <= '0;
        end else if (clear_now) begin
            coarse <= '0;
            fine <= '0;
        end else if (shed_now) begin
            if (adopt_now && !freeze)
                coarse <= held_count - 4'd1;
            else if (coarse != '0)
                coarse <= coarse - 4'd1;
            else if (fine < FINE_CLEARED)
                fine <= '0;
            else
                fine <= fine >> 1;
        end else if (force_in && force_armed) begin
            coarse <= force_coarse;
            fine <= force_fine;
        end else if (freeze) begin
            coarse <= coarse;
            fine <= fine;
        end else if (adopt_now) begin
            coarse <= held_count;
        end else if (cmp_hi) begin
            if (coarse != '0)
                coarse <= coarse - 4'd1;
            else if (fine != '0)
                fine <= fine - 5'd1;
        end else if (cmp_lo && add_allowed) begin
            coarse <= coarse + 4'd1;
        end else if (thr_hi_sel && cmp_i) begin
            if (fine != FINE_MAX)
                fine <= fine + 5'd1;
            else if (coarse != COARSE_MAX) begin
                coarse <= coarse + 4'd1;
                fine <= FINE_AFTER_CARRY;
            end
        end else if (!thr_hi_sel && !cmp_i) begin
            if (fine != '0)
                fine <= fine - 5'd1;
            else if (coarse != '0) begin
                coarse <= coarse - 4'd1;
                fine <= FINE_AFTER_BORROW;
            end
        end
    end

    // thermometer decode
    // The units kept at a release drive the array until the edge that holds
    // them, so that MPA does not carry the load alone for up to a period. At
    // that edge they hand over to the code, and a unit that both drive can
    // drop for the skew between the two flops' paths.
    assign kept_units = release_new ? droop_at_release : '0;

    always_comb begin
        for (int k = 0; k < 16; k++)
            fine_on[k] = fine > k;
        for (int k = 0; k < 8; k++)
            coarse_on[k] = coarse > k || kept_units[k];
    end

    assign code = {coarse, fine};

endmodule
