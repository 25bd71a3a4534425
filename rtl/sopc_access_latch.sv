// Register of an access, as latches open while CLK is low and the access enable is high.

module sopc_access_latch #(
    parameter int WIDTH = 1
) (
    input  logic             CLK,
    input  logic             ENABLE,
    input  logic             RESET_N,
    input  logic [WIDTH-1:0] D,
    output logic [WIDTH-1:0] Q
);

    // The latches close as CLK rises. ENABLE only has to settle while CLK is low, since
    // the gate ignores it while CLK is high.
`ifdef SYNTHESIS
    logic gate_n;

    sky130_fd_sc_hd__or2b_1 gate (.A(CLK), .B_N(ENABLE), .X(gate_n));

    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : bits
        sky130_fd_sc_hd__dlrtn_1 latch (.D(D[bit_index]), .GATE_N(gate_n), .RESET_B(RESET_N), .Q(Q[bit_index]));
    end
`else
    // Simulation keeps the value that the latches hold once CLK has risen. The latches
    // pass it earlier, while CLK is low, which moves no value seen in the high phase.
    always_ff @(posedge CLK or negedge RESET_N)
        if (!RESET_N)    Q <= '0;
        else if (ENABLE) Q <= D;
`endif

endmodule
