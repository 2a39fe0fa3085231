`timescale 1ns/1ps

// d_cosim maps its node lists onto the ports in order, each port most
// significant bit first. The Icarus shim holds at most 32 bits a port, so the
// 34 outputs are split in two and the deck still lists them as one sequence.
// The 26 inputs fit one port, with droop_on7 to droop_on0 last.
module wavdrop_ctrl_cosim (
    input  logic [25:0] in_vec,
    output logic [24:0] out_drive,
    output logic [8:0]  out_code
);

    wavdrop_ctrl controller (
        .clk(in_vec[25]),
        .rst_n(in_vec[24]),
        .release_in(in_vec[23]),
        .freeze(in_vec[22]),
        .force_in(in_vec[21]),
        .test_mode(in_vec[20]),
        .cmp_hi(in_vec[19]),
        .cmp_lo(in_vec[18]),
        .cmp_i(in_vec[17]),
        .force_code(in_vec[16:8]),
        .droop_on(in_vec[7:0]),
        .fine_on(out_drive[24:9]),
        .coarse_on(out_drive[8:1]),
        .thr_hi_sel(out_drive[0]),
        .code(out_code)
    );

endmodule
