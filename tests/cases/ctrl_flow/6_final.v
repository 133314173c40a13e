// A hand-written stand-in for the flow's final netlist of lna_ctrl, in the form ORFS writes
// (write_verilog), for tests/test_ctrl_spice.py: the decode in six kit cells and two buffers.
module lna_ctrl (band,
    en_b0,
    en_b1,
    en_t0,
    en_t1,
    pd,
    pd_b,
    sw,
    trim);
 input band;
 output en_b0;
 output en_b1;
 output en_t0;
 output en_t1;
 input pd;
 output pd_b;
 output sw;
 input [1:0] trim;

 wire net1;

 sky130_fd_sc_hd__inv_1 _0_ (.A(pd),
    .Y(pd_b));
 sky130_fd_sc_hd__nor2_1 _1_ (.A(band),
    .B(pd),
    .Y(net1));
 sky130_fd_sc_hd__nor2b_1 _2_ (.A(pd),
    .B_N(band),
    .Y(en_b1));
 sky130_fd_sc_hd__nor2b_1 _3_ (.A(pd),
    .B_N(trim[0]),
    .Y(en_t0));
 sky130_fd_sc_hd__nor2b_1 _4_ (.A(pd),
    .B_N(trim[1]),
    .Y(en_t1));
 sky130_fd_sc_hd__buf_2 output1 (.A(net1),
    .X(sw));
 sky130_fd_sc_hd__buf_2 output2 (.A(net1),
    .X(en_b0));
endmodule
