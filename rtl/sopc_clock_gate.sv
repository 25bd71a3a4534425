// Latch-based clock gate, the kit's integrated gate of the given drive once synthesised.

module sopc_clock_gate #(
    parameter int DRIVE = 1    // 1, 2 or 4
) (
    input  logic CLK,
    input  logic ENABLE,
    output logic GCLK
);

`ifdef SYNTHESIS
    if (DRIVE == 4) begin : drive_4
        sky130_fd_sc_hd__dlclkp_4 gate (.CLK(CLK), .GATE(ENABLE), .GCLK(GCLK));
    end else if (DRIVE == 2) begin : drive_2
        sky130_fd_sc_hd__dlclkp_2 gate (.CLK(CLK), .GATE(ENABLE), .GCLK(GCLK));
    end else begin : drive_1
        sky130_fd_sc_hd__dlclkp_1 gate (.CLK(CLK), .GATE(ENABLE), .GCLK(GCLK));
    end
`else
    logic enable_latched;

    always_latch
        if (!CLK) enable_latched = ENABLE;

    assign GCLK = CLK && enable_latched;
`endif

endmodule
