// Furlo wake-up sequencer

module furlo_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic det,
    output logic ref_en,
    output logic ldo_en,
    output logic bias_en,
    output logic det_clk,
    output logic ready,
    output logic fault
);

    localparam int REF_CYCLES   = 16;
    localparam int LDO_CYCLES   = 64;
    localparam int BIAS_CYCLES  = 32;
    localparam int BLANK_CYCLES = 2;

    // State codes, one bit for each output and one for the shutdown walk
    // The outputs are register bits, so they never glitch.
    localparam logic [5:0] SLEEP = 6'b000000;
    localparam logic [5:0] REF   = 6'b000001;
    localparam logic [5:0] LDO   = 6'b000011;
    localparam logic [5:0] BIAS  = 6'b000111;
    localparam logic [5:0] READY = 6'b001111;
    localparam logic [5:0] FAULT = 6'b010111;
    localparam logic [5:0] OFF1  = 6'b100011;
    localparam logic [5:0] OFF2  = 6'b100001;
    localparam logic [5:0] OFF3  = 6'b100000;

    (* fsm_encoding = "none" *) logic [5:0] state;
    logic [5:0] state_next;
    logic [5:0] count, count_next;
    logic sync_first, sync_second;
    logic det_last;
    logic gate_open, gated_clk;

    assign ref_en  = state[0];
    assign ldo_en  = state[1];
    assign bias_en = state[2];
    assign ready   = state[3];
    assign fault   = state[4];

    // Gate the clock at the pin
    // A request that was synchronised but dropped keeps the gate open until it
    // has been clocked through, so the gate never closes on a half-taken request.
    assign gate_open = en | sync_first | sync_second | (state != SLEEP);

    sg13g2_and2_1 clock_gate (.A(clk), .B(gate_open), .X(gated_clk));

    // Hold the detector clock high while bias_en is low
    // A high det_clk keeps the comparator in reset, so its outputs are low when
    // bias_en releases the detector's latch. bias_en rises just after a rising
    // edge of gated_clk, so the first low phase, and the first decision, comes
    // after the rest of that high phase.
    sg13g2_nand2b_1 detector_gate (.A_N(gated_clk), .B(bias_en), .Y(det_clk));

    // Synchronise the request
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= en;
            sync_second <= sync_first;
        end
    end

    // Keep the previous decision
    // det moves only just after a det_clk edge, which is an edge of this
    // clock, so it is read here as a synchronous input.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) det_last <= 1'b0;
        else        det_last <= bias_en & det;
    end

    // Choose the next state
    // In BIAS the two decisions read at count c were made at edges c and
    // c - 1, so both come after the blanked ones from count BLANK_CYCLES + 2.
    always_comb begin
        state_next = state;
        count_next = count + 6'd1;
        case (state)
            SLEEP: begin
                count_next = '0;
                if (sync_second) state_next = REF;
            end
            REF: begin
                if (!sync_second) begin
                    state_next = OFF3;
                    count_next = '0;
                end else if (count == 6'(REF_CYCLES - 1)) begin
                    state_next = LDO;
                    count_next = '0;
                end
            end
            LDO: begin
                if (!sync_second) begin
                    state_next = OFF2;
                    count_next = '0;
                end else if (count == 6'(LDO_CYCLES - 1)) begin
                    state_next = BIAS;
                    count_next = '0;
                end
            end
            BIAS: begin
                if (!sync_second) begin
                    state_next = OFF1;
                    count_next = '0;
                end else if (count >= 6'(BLANK_CYCLES + 2) && det && det_last) begin
                    state_next = READY;
                    count_next = '0;
                end else if (count == 6'(BIAS_CYCLES - 1)) begin
                    state_next = FAULT;
                    count_next = '0;
                end
            end
            READY: begin
                count_next = '0;
                if (!sync_second) state_next = OFF1;
                else if (!det && !det_last) state_next = FAULT;
            end
            FAULT: begin
                count_next = '0;
                if (!sync_second) state_next = OFF1;
            end
            OFF1: begin
                count_next = '0;
                state_next = OFF2;
            end
            OFF2: begin
                count_next = '0;
                state_next = OFF3;
            end
            OFF3: begin
                count_next = '0;
                state_next = SLEEP;
            end
            default: begin
                count_next = '0;
                state_next = OFF1;
            end
        endcase
    end

    // Register the state
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SLEEP;
            count <= '0;
        end else begin
            state <= state_next;
            count <= count_next;
        end
    end

endmodule
