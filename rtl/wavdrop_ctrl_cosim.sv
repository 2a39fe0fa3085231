`timescale 1ns/1ps

// d_cosim maps its node lists onto these vectors most significant bit first
module wavdrop_ctrl_cosim (
    input  logic [17:0] in_vec,
    output logic [33:0] out_vec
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
        .fine_on(out_vec[33:18]),
        .coarse_on(out_vec[17:10]),
        .thr_hi_sel(out_vec[9]),
        .code(out_vec[8:0])
    );

endmodule
