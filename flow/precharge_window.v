// Precharge timer and access phase of sopc_timing, as in cells/sopc_timing.spice.

module precharge_window (
    input  wire CLK,
    input  wire GO,
    output wire PH
);

    wire start, d1a, d1, d1n, pre_x, pre, pre_n;

    sky130_fd_sc_hd__and2_1        xstart (.A(CLK), .B(GO), .X(start));
    sky130_fd_sc_hd__dlygate4sd3_1 xd1a (.A(start), .X(d1a));
    sky130_fd_sc_hd__dlygate4sd3_1 xd1b (.A(d1a), .X(d1));
    sky130_fd_sc_hd__inv_1         xd1n (.A(d1), .Y(d1n));
    sky130_fd_sc_hd__nand2_1       xpre (.A(start), .B(d1n), .Y(pre_x));
    sky130_fd_sc_hd__inv_2         xpreb (.A(pre_x), .Y(pre));
    sky130_fd_sc_hd__inv_8         xpren (.A(pre), .Y(pre_n));
    sky130_fd_sc_hd__and3_1        xph (.A(start), .B(d1), .C(pre_n), .X(PH));

endmodule
