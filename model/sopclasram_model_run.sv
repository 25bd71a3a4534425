// Reset, calibration, one write and one read of the model, printing its figures.

`timescale 1ns / 1ps

module sopclasram_model_run;

    localparam real PERIOD = 20.0;
    localparam int  CAL_LIMIT = 40;    // cycles, three past the bound of sopc_ctrl
    localparam logic [4:0] ADDRESS = 5'd13;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       CE = 1'b0;
    logic       WE = 1'b0;
    logic [4:0] A = 5'd0;
    logic [7:0] D = 8'd0;
    logic [7:0] Q;
    logic       CAL_DONE;
    logic       CAL_FAIL;
    logic [3:0] CAL_CODE;

    sopclasram_model dut (.*);

    always #(PERIOD / 2) CLK = !CLK;

    // FIRST FAILING CODE
    // Taken from the search's own judgement at the edge after each calibration read.
    int first_fail_code = -1;

    always @(posedge CLK)
        if (RST_N && !CAL_DONE && first_fail_code < 0
                && (dut.ctrl.state == dut.ctrl.READ0 || dut.ctrl.state == dut.ctrl.READ1)
                && !dut.ctrl.read_clean)
            first_fail_code = int'(dut.ctrl.code);

    // LAST Q EDGE
    realtime q_edge;

    // Written as a loop so that Verilator keeps it a timed process.
    always begin
        @(Q);
        q_edge = $realtime;
    end

    // SEQUENCE
    realtime read_edge;
    logic [7:0] data;
    int cycles;

    initial begin
        repeat (3) @(negedge CLK);
        RST_N = 1'b1;

        cycles = 0;
        while (CAL_DONE !== 1'b1 && cycles < CAL_LIMIT) begin
            @(negedge CLK);
            cycles++;
        end
        if (CAL_DONE !== 1'b1) begin
            $display("error: no CAL_DONE within %0d cycles", CAL_LIMIT);
            $finish;
        end

        // Write the inverse of Q, so that every bit of Q moves on the read.
        data = ~Q;
        CE = 1'b1;
        WE = 1'b1;
        A  = ADDRESS;
        D  = data;
        @(negedge CLK);
        WE = 1'b0;
        @(posedge CLK);
        read_edge = $realtime;
        @(negedge CLK);
        CE = 1'b0;
        @(negedge CLK);

        if (Q !== data) begin
            $display("error: read 0x%02h from address %0d, wrote 0x%02h", Q, ADDRESS, data);
            $finish;
        end

        $display("t_access_ns = %.4f", q_edge - read_edge);
        $display("cal_code = %0d", CAL_CODE);
        $display("first_fail_code = %0d", first_fail_code);
        $display("dv_sae_mv = %.2f", dut.DV_MV);
        for (int code = 0; code < 16; code++)
            $display("model_dv_code%0d_mv = %.2f", code, dut.timing.dv_mv(4'(code)));
        $display("run complete");
        $finish;
    end

endmodule
