`timescale 1ns/1ps

// d_cosim maps its node lists onto the ports in order, each port most
// significant bit first. The Icarus shim holds at most 32 bits a port, so the
// 34 outputs are split in two and the deck still lists them as one sequence.
module wavdrop_ctrl_cosim (
    input  logic [17:0] in_vec,
    output logic [24:0] out_drive,
    output logic [8:0]  out_code
);

    wavdrop_ctrl controller (
        .clk(in_vec[17]),
        .rst_n(in_vec[16]),
        .release_in(in_vec[15]),
        .freeze(in_vec[14]),
        .force_in(in_vec[13]),
        .test_mode(in_vec[12]),
        .cmp_hi(in_vec[11]),
        .cmp_lo(in_vec[10]),
        .cmp_i(in_vec[9]),
        .force_code(in_vec[8:0]),
        .fine_on(out_drive[24:9]),
        .coarse_on(out_drive[8:1]),
        .thr_hi_sel(out_drive[0]),
        .code(out_code)
    );

endmodule
