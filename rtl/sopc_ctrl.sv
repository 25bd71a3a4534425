// Control logic of the sopclasram macro: reset, calibration search, access gate and row register.

module sopc_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic [4:0]  A,
    input  logic [7:0]  D,
    input  logic [7:0]  Q,        // sense amplifier latches, through gates that CAL_DONE closes
    output logic [15:0] ROW,      // one-hot, into the word line drivers
    output logic        ACC_NEXT, // enable of the timer's clock gate
    output logic        RD,
    output logic        WR,
    output logic        RSTB,
    output logic [1:0]  HSEL,     // half of the row, one-hot
    output logic [7:0]  DIN,
    output logic        CALRD,    // skews every sense amplifier during the search
    output logic        CAL_DONE,
    output logic        CAL_FAIL,
    output logic [3:0]  CAL_CODE  // also the delay line trim
);

    localparam logic [7:0] WORD0 = 8'h55;
    localparam logic [7:0] WORD1 = 8'hAA;

    typedef enum logic [2:0] {
        IDLE,
        WRITE0,
        WRITE1,
        READ0,
        READ1,
        DONE
    } state_t;

    // CALIBRATION CLOCK
    // The search registers and the reset synchroniser run on a gated clock that stops
    // once the search has ended. CALRD is among them, since its last update, on entry to
    // DONE, clears it. A reset clears CAL_DONE through RSTB, which opens the gate again
    // before RST_N is released.
    logic searching;
    logic calibration_clock;

    assign searching = !CAL_DONE;

    sopc_clock_gate #(.DRIVE(4)) search_gate (.CLK(CLK), .ENABLE(searching), .GCLK(calibration_clock));

    // RESET SYNCHRONISER
    logic [1:0] sync;

    always_ff @(posedge calibration_clock or negedge RST_N)
        if (!RST_N) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    assign RSTB = sync[1];

    // CALIBRATION SEARCH
    state_t     state, state_next;
    logic [3:0] code, code_next;
    logic       fail_next;
    logic       read_clean;

    // The read issued in the last cycle is judged here, at the edge after it.
    assign read_clean = (state == READ0) ? (Q == WORD0) : (Q == WORD1);

    always_comb begin
        state_next = state;
        code_next  = code;
        fail_next  = 1'b0;
        unique case (state)
            IDLE:   state_next = WRITE0;
            WRITE0: state_next = WRITE1;
            WRITE1: state_next = READ0;
            READ0, READ1:
                if (!read_clean) begin
                    state_next = DONE;
                    fail_next  = (code == 4'd15);
                    code_next  = (code >= 4'd11) ? 4'd15 : code + 4'd4;
                end else if (state == READ0) begin
                    state_next = READ1;
                end else if (code == 4'd0) begin
                    state_next = DONE;
                    code_next  = 4'd3;
                end else begin
                    state_next = READ0;
                    code_next  = code - 4'd1;
                end
            default: state_next = DONE;
        endcase
    end

    always_ff @(posedge calibration_clock or negedge RSTB)
        if (!RSTB) begin
            state    <= IDLE;
            code     <= 4'd15;
            CAL_FAIL <= 1'b0;
            CAL_DONE <= 1'b0;
            CALRD    <= 1'b0;
        end else begin
            state    <= state_next;
            code     <= code_next;
            CAL_FAIL <= fail_next;
            CAL_DONE <= (state_next == DONE);
            CALRD    <= (state_next == READ0 || state_next == READ1);
        end

    assign CAL_CODE = code;

    // ACCESS REQUEST
    // Until the search has ended, CE is ignored and the search issues the accesses itself.
    logic       user_access;
    logic       search_access;
    logic       access_next;
    logic       write_next;
    logic [4:0] address_next;
    logic [7:0] data_next;

    assign user_access   = CAL_DONE && CE;
    assign search_access = (state_next == WRITE0) || (state_next == WRITE1)
                        || (state_next == READ0)  || (state_next == READ1);
    assign access_next   = user_access || (searching && search_access);
    assign write_next    = user_access ? WE : (state_next == WRITE0 || state_next == WRITE1);
    assign address_next  = user_access ? A
                         : {4'd0, (state_next == WRITE1 || state_next == READ1)};
    assign data_next     = user_access ? D : (state_next == WRITE0 ? WORD0 : WORD1);

    // The timer gates CLK with ACC_NEXT in a latch, so START rises with the clock edge
    // whether or not the cycle before was an access.
    assign ACC_NEXT = access_next && RSTB;

    always_ff @(posedge CLK or negedge RSTB)
        if (!RSTB) begin
            RD <= 1'b0;
            WR <= 1'b0;
        end else begin
            RD <= access_next && !write_next;
            WR <= access_next && write_next;
        end

    // ROW
    // The row address is latched while CLK is low, so the decoder settles before the edge
    // that starts the access, and an access switches five latches where a one-hot row
    // register clocked eight flops. A word line driver acts only while WLEN is high, in
    // the high phase, so ROW may move in the low phase. The valid latch, which reset
    // clears and the first access sets, keeps every row off until then.
    logic       valid;
    logic [3:0] row;

    sopc_access_latch #(.WIDTH(5)) row_latch (
        .CLK(CLK), .ENABLE(access_next), .RESET_N(RSTB), .D({1'b1, address_next[4:1]}), .Q({valid, row})
    );

    assign ROW = valid ? 16'd1 << row : 16'd0;

    // HALF SELECT AND DATA
    // These change only at the edge, with RD and WR, since the column select gates and
    // the column line drivers act on them together. The half select is clocked only when
    // an access changes it.
    logic half_change;
    logic half_clock;
    logic data_clock;

    assign half_change = access_next && !HSEL[address_next[0]];

    sopc_clock_gate half_gate (.CLK(CLK), .ENABLE(half_change), .GCLK(half_clock));
    sopc_clock_gate #(.DRIVE(2)) data_gate (.CLK(CLK), .ENABLE(access_next && write_next), .GCLK(data_clock));

    always_ff @(posedge half_clock or negedge RSTB)
        if (!RSTB) HSEL <= 2'b00;
        else       HSEL <= address_next[0] ? 2'b10 : 2'b01;

    always_ff @(posedge data_clock or negedge RSTB)
        if (!RSTB) DIN <= 8'd0;
        else       DIN <= data_next;

endmodule
