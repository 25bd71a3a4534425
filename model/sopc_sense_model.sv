// Sense amplifiers and their output latch, deciding on the differential at SAE.

`timescale 1ns / 1ps

module sopc_sense_model (
    input  logic       SAE,
    input  logic       CALRD,
    input  logic       RSTB,
    input  logic [7:0] DATA,    // stored bits of the read column pair
    input  real        DV_MV,
    output logic [7:0] Q
);

    localparam real V_SKEW  = `SOPC_V_SKEW_MV;
    localparam real T_SAE_Q = `SOPC_T_SAE_Q_NS;

    // DECISION
    // CALRD lowers SAP by the skew, so a 1 needs that much differential to resolve. A
    // latch with no input left resolves to an unknown.
    function automatic logic decide(input logic stored, input logic skewed, input real dv);
        real input_mv;
        if ($isunknown(stored) || $isunknown(skewed))
            return 1'bx;
        input_mv = (stored ? dv : -dv) - (skewed ? V_SKEW : 0.0);
        if (input_mv > 0.0)
            return 1'b1;
        else if (input_mv < 0.0)
            return 1'b0;
        else
            return 1'bx;
    endfunction

    // OUTPUT LATCH
    logic [7:0] decision;

    always @(posedge SAE) begin
        for (int bit_index = 0; bit_index < 8; bit_index++)
            decision[bit_index] = decide(DATA[bit_index], CALRD, DV_MV);
        #(T_SAE_Q);
        if (RSTB === 1'b1)
            Q = decision;
    end

    always @(negedge RSTB)
        Q = 8'h00;

endmodule
