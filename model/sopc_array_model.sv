// Storage of the 16 x 16 array, two interleaved words a row.

`timescale 1ns / 1ps

module sopc_array_model (
    input  logic [15:0] ROW,    // one-hot word lines
    input  logic [1:0]  HSEL,   // one-hot half select
    input  logic [7:0]  DIN,
    input  logic        WDEN,   // write pulse of sopc_timing_model
    output logic [7:0]  DATA    // stored word at the selected row and half
);

    // Bit i of the word in half h sits in column 2i+h.
    logic [15:0] bitcell [16];

    function automatic logic one_hot16(input logic [15:0] select);
        return $countones(select) == 1 && !$isunknown(select);
    endfunction

    function automatic logic one_hot2(input logic [1:0] select);
        return select == 2'b01 || select == 2'b10;
    endfunction

    // WRITE
    // Every selected row and half takes the data, as the cells would if two word lines
    // were ever high together.
    always @(posedge WDEN)
        for (int row = 0; row < 16; row++)
            if (ROW[row] === 1'b1)
                for (int half = 0; half < 2; half++)
                    if (HSEL[half] === 1'b1)
                        for (int bit_index = 0; bit_index < 8; bit_index++)
                            bitcell[row][2 * bit_index + half] = DIN[bit_index];

    // READ
    // A selection that is not one-hot leaves the read columns undefined.
    logic half;

    assign half = HSEL[1];

    always_comb begin
        DATA = 'x;
        if (one_hot16(ROW) && one_hot2(HSEL))
            for (int row = 0; row < 16; row++)
                if (ROW[row])
                    for (int bit_index = 0; bit_index < 8; bit_index++)
                        DATA[bit_index] = bitcell[row][2 * bit_index + half];
    end

endmodule
