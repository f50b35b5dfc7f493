// =============================================================================
// lazref_trim_calc.sv      Trim code search from a mid-code V_REF reading
// =============================================================================

module lazref_trim_calc (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] reading,
    input  logic        parity,
    output logic [4:0]  code,
    output logic        valid,
    output logic        fail,
    output logic        busy
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    // LIMIT is 0.20% of TARGET. The trim units' own error (+-0.08%) must
    // still fit inside the specification's +-0.3% after a passing reading,
    // and at 0.25% a reading of 57,000 could end at 598.02 mV.
    localparam logic [24:0] TARGET     = 25'd18_000_000;
    localparam logic [24:0] LIMIT      = 25'd36_000;
    localparam logic [8:0]  BASE       = 9'd284;
    localparam logic [4:0]  MID_CODE   = 5'd16;
    localparam logic [4:0]  LAST_CODE  = 5'd31;

    // -------------------------------------------------------------------------
    // Search state
    // -------------------------------------------------------------------------

    logic [15:0] reading_held;
    logic        parity_error;
    logic [4:0]  index;
    logic [24:0] product;
    logic [24:0] best_residual;
    logic [4:0]  best_code;

    logic [24:0] residual;
    logic        better;
    logic [24:0] best_residual_next;
    logic [4:0]  best_code_next;

    // -------------------------------------------------------------------------
    // Residual of the current code
    // -------------------------------------------------------------------------

    // The compare is strict so that the lower code is kept on a tie.
    always_comb begin
        residual           = (product >= TARGET) ? product - TARGET : TARGET - product;
        better             = residual < best_residual;
        best_residual_next = better ? residual : best_residual;
        best_code_next     = better ? index : best_code;
    end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    // The product 65535 * 315 still fits in 25 bits, so the running sum
    // reading * (284 + index) never wraps.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code          <= MID_CODE;
            valid         <= 1'b0;
            fail          <= 1'b0;
            busy          <= 1'b0;
            reading_held  <= '0;
            parity_error  <= 1'b0;
            index         <= '0;
            product       <= '0;
            best_residual <= '1;
            best_code     <= '0;
        end else if (start) begin
            valid         <= 1'b0;
            fail          <= 1'b0;
            busy          <= 1'b1;
            reading_held  <= reading;
            parity_error  <= ^{reading, parity};
            index         <= '0;
            product       <= 25'(reading) * 25'(BASE);
            best_residual <= '1;
            best_code     <= '0;
        end else if (busy) begin
            best_residual <= best_residual_next;
            best_code     <= best_code_next;
            product       <= product + 25'(reading_held);
            index         <= index + 5'd1;

            if (index == LAST_CODE) begin
                busy <= 1'b0;
                if (parity_error || best_residual_next > LIMIT) begin
                    fail <= 1'b1;
                    code <= MID_CODE;
                end else begin
                    valid <= 1'b1;
                    code  <= best_code_next;
                end
            end
        end
    end

endmodule
