// =============================================================================
// trim_logic_tb.sv      Self-checking testbench of lazref_trim_calc
// =============================================================================

module trim_logic_tb;

    // -------------------------------------------------------------------------
    // Trim law, written apart from the RTL
    // -------------------------------------------------------------------------

    localparam longint LAW_TARGET   = 18_000_000;
    localparam longint LAW_LIMIT    = 36_000;      // 0.20% of LAW_TARGET
    localparam int     LAW_BASE     = 284;
    localparam int     LAW_CODES    = 32;
    localparam int     LAW_MID_CODE = 16;

    localparam int     WAIT_CYCLES  = 64;
    localparam int     IDLE_CYCLES  = 6;
    localparam int     NO_HAND      = -1;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------

    logic        clk     = 1'b0;
    logic        rst_n   = 1'b1;
    logic        start   = 1'b0;
    logic [15:0] reading = 'x;
    logic        parity  = 1'bx;
    logic [4:0]  code;
    logic        valid;
    logic        fail;
    logic        busy;

    lazref_trim_calc dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .reading (reading),
        .parity  (parity),
        .code    (code),
        .valid   (valid),
        .fail    (fail),
        .busy    (busy)
    );

    always #5 clk = ~clk;

    // -------------------------------------------------------------------------
    // Counters
    // -------------------------------------------------------------------------

    int         failures = 0;
    int         checks   = 0;
    logic [7:0] unknown_bits = '0;
    bit         watching = 1'b0;
    bit         window_broken = 1'b0;

    function automatic logic [7:0] outputs_now();
        return {code, valid, fail, busy};
    endfunction

    localparam logic [7:0] RESET_OUTPUTS = {5'd16, 1'b0, 1'b0, 1'b0};

    // Bits that are x or z, one flag a bit
    function automatic logic [7:0] unknown_mask(input logic [7:0] value);
        logic [7:0] mask;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            mask[bit_index] = (value[bit_index] !== 1'b0) && (value[bit_index] !== 1'b1);
        return mask;
    endfunction

    function automatic int count_ones(input logic [7:0] mask);
        int total = 0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            total += (mask[bit_index] === 1'b1);
        return total;
    endfunction

    // -------------------------------------------------------------------------
    // Law
    // -------------------------------------------------------------------------

    function automatic bit even_parity(input int value);
        bit ones = 1'b0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            ones ^= value[bit_index];
        return ones;
    endfunction

    task automatic law(input int value, input bit parity_bit,
                       output int law_code, output bit law_valid, output bit law_fail);
        longint best_residual = -1;
        longint residual;
        int     best_code = 0;

        for (int candidate = 0; candidate < LAW_CODES; candidate++) begin
            residual = longint'(value) * (LAW_BASE + candidate) - LAW_TARGET;
            if (residual < 0)
                residual = -residual;
            if (best_residual < 0 || residual < best_residual) begin
                best_residual = residual;
                best_code     = candidate;
            end
        end

        if (even_parity(value) != parity_bit || best_residual > LAW_LIMIT) begin
            law_code  = LAW_MID_CODE;
            law_valid = 1'b0;
            law_fail  = 1'b1;
        end else begin
            law_code  = best_code;
            law_valid = 1'b1;
            law_fail  = 1'b0;
        end
    endtask

    // -------------------------------------------------------------------------
    // One search
    // -------------------------------------------------------------------------

    // Inputs change on the falling edge and outputs are read there too, so the
    // search starts on the next rising edge.
    task automatic search(input int value, input bit parity_bit, input bit verbose,
                          output bit ok, output logic [4:0] seen_code,
                          output logic seen_valid, output logic seen_fail);
        int law_code;
        bit law_valid;
        bit law_fail;
        int cycles;

        ok = 1'b1;
        law(value, parity_bit, law_code, law_valid, law_fail);

        @(negedge clk);
        watching = 1'b0;
        reading  = value[15:0];
        parity   = parity_bit;
        start    = 1'b1;
        @(negedge clk);
        start   = 1'b0;
        reading = 'x;
        parity  = 1'bx;

        if (busy !== 1'b1 || valid !== 1'b0 || fail !== 1'b0) begin
            ok = 1'b0;
            if (verbose)
                $display("trim_logic: reading %0d parity %0d: after start busy=%b valid=%b fail=%b, expected 1 0 0",
                         value, parity_bit, busy, valid, fail);
        end

        cycles = 0;
        while (valid !== 1'b1 && fail !== 1'b1 && cycles < WAIT_CYCLES) begin
            @(negedge clk);
            cycles++;
        end

        seen_code  = code;
        seen_valid = valid;
        seen_fail  = fail;

        if (valid !== 1'b1 && fail !== 1'b1) begin
            ok = 1'b0;
            if (verbose)
                $display("trim_logic: reading %0d parity %0d: no valid or fail after %0d cycles",
                         value, parity_bit, WAIT_CYCLES);
        end else if (code !== law_code[4:0] || valid !== law_valid ||
                     fail !== law_fail || busy !== 1'b0) begin
            ok = 1'b0;
            if (verbose)
                $display("trim_logic: reading %0d parity %0d: expected code=%0d valid=%0d fail=%0d busy=0, got code=%0d valid=%b fail=%b busy=%b",
                         value, parity_bit, law_code, law_valid, law_fail,
                         code, valid, fail, busy);
        end
    endtask

    // One named case, one check. Where the answer is known by hand, the law
    // is held to it as well, so a slip in the law cannot pass both.
    task automatic check_case(input string name, input int value, input bit parity_bit,
                              input int hand_code, input bit hand_valid);
        int         law_code;
        bit         law_valid;
        bit         law_fail;
        bit         ok;
        logic [4:0] seen_code;
        logic       seen_valid;
        logic       seen_fail;

        checks++;
        law(value, parity_bit, law_code, law_valid, law_fail);
        if (hand_code != NO_HAND && (law_code != hand_code || law_valid != hand_valid)) begin
            failures++;
            $display("trim_logic: %s: law gives code=%0d valid=%0d, known answer code=%0d valid=%0d",
                     name, law_code, law_valid, hand_code, hand_valid);
            return;
        end

        search(value, parity_bit, 1'b1, ok, seen_code, seen_valid, seen_fail);
        if (!ok) begin
            failures++;
            $display("trim_logic: %s failed", name);
        end
    endtask

    // -------------------------------------------------------------------------
    // Reset window
    // -------------------------------------------------------------------------

    // Every output is watched on both clock edges and on any change of its
    // own, from the end of reset until the search task raises start.
    always @(clk or code or valid or fail or busy) begin
        if (watching) begin
            unknown_bits |= unknown_mask(outputs_now());
            if (outputs_now() !== RESET_OUTPUTS && !window_broken) begin
                window_broken = 1'b1;
                $display("trim_logic: outputs code=%b valid=%b fail=%b busy=%b before the first start, expected the reset state",
                         code, valid, fail, busy);
            end
        end
    end

    task automatic open_reset_window();
        window_broken = 1'b0;
        watching      = 1'b1;
        if (outputs_now() !== RESET_OUTPUTS)
            window_broken = 1'b1;
        unknown_bits |= unknown_mask(outputs_now());
        repeat (IDLE_CYCLES) @(posedge clk);
    endtask

    task automatic close_reset_window(input string name, input bit reset_bad);
        watching = 1'b0;
        checks++;
        if (reset_bad || window_broken) begin
            failures++;
            $display("trim_logic: %s failed", name);
        end
    endtask

    // Outputs while rst_n is low
    function automatic bit reset_state_bad(input string when);
        unknown_bits |= unknown_mask(outputs_now());
        if (outputs_now() !== RESET_OUTPUTS) begin
            $display("trim_logic: %s code=%b valid=%b fail=%b busy=%b, expected the reset state",
                     when, code, valid, fail, busy);
            return 1'b1;
        end
        return 1'b0;
    endfunction

    // -------------------------------------------------------------------------
    // Unknown outputs after the first reset
    // -------------------------------------------------------------------------

    bit   reset_seen = 1'b0;
    int   late_unknowns = 0;

    always @(negedge clk) begin
        if (reset_seen && unknown_mask(outputs_now()) != 0) begin
            if (late_unknowns == 0)
                $display("trim_logic: unknown output code=%b valid=%b fail=%b busy=%b",
                         code, valid, fail, busy);
            late_unknowns++;
        end
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    int         sweep_failures;
    int         law_code;
    bit         law_valid;
    bit         law_fail;
    bit         ok;
    logic [4:0] seen_code;
    logic       seen_valid;
    logic       seen_fail;
    int         sweep_step;
    bit         reset_bad;

    initial begin
        if (!$value$plusargs("sweep_step=%d", sweep_step))
            sweep_step = 1;
        if (sweep_step < 1)
            $fatal(1, "trim_logic: sweep_step %0d must be positive", sweep_step);

        // Power-up reset with unknown data inputs. rst_n falls before the
        // first clock edge, so the reset must act without a clock.
        #2 rst_n = 1'b0;
        #1 reset_bad = reset_state_bad("in reset before any clock edge");
        repeat (3) @(posedge clk);
        @(negedge clk);
        reset_bad |= reset_state_bad("in reset after three clock edges");
        rst_n      = 1'b1;
        reset_seen = 1'b1;
        open_reset_window();

        // Known answers
        check_case("known answer 600.00 mV",           60000, even_parity(60000), 16, 1'b1);
        close_reset_window("reset state until the first start", reset_bad);
        check_case("code 31 at 571.00 mV",             57100, even_parity(57100), 31, 1'b1);
        check_case("code 0 at 634.00 mV",              63400, even_parity(63400),  0, 1'b1);
        check_case("tie of codes 28 and 29",           57600, even_parity(57600), 28, 1'b1);
        check_case("code step 16 at 601.00 mV",        60100, even_parity(60100), 16, 1'b1);
        check_case("code step 15 at 601.01 mV",        60101, even_parity(60101), 15, 1'b1);

        // Out of range
        check_case("reading 0",                            0, even_parity(0),     16, 1'b0);
        check_case("reading 65535",                    65535, even_parity(65535), 16, 1'b0);
        check_case("low reading 560.00 mV",            56000, even_parity(56000), 16, 1'b0);
        check_case("high reading 640.00 mV",           64000, even_parity(64000), 16, 1'b0);
        check_case("reading 570.00 mV",                57000, even_parity(57000), 16, 1'b0);

        // Fail threshold, last pass and first fail at each end
        check_case("last pass at the low end",         57029, even_parity(57029), 31, 1'b1);
        check_case("first fail at the low end",        57028, even_parity(57028), 16, 1'b0);
        check_case("last pass at the high end",        63507, even_parity(63507),  0, 1'b1);
        check_case("first fail at the high end",       63508, even_parity(63508), 16, 1'b0);

        // Garbled readings
        check_case("parity error",                     60000, !even_parity(60000), 16, 1'b0);
        check_case("bit flipped in transit",    60000 ^ 'h0100, even_parity(60000), 16, 1'b0);

        // Reset in the middle of a search that follows a valid code
        search(57100, even_parity(57100), 1'b1, ok, seen_code, seen_valid, seen_fail);
        reset_bad = !ok;
        @(negedge clk);
        reading = 16'(60000);
        parity  = even_parity(60000);
        start   = 1'b1;
        @(negedge clk);
        start   = 1'b0;
        reading = 'x;
        parity  = 1'bx;
        repeat (10) @(posedge clk);
        if (busy !== 1'b1) begin
            reset_bad = 1'b1;
            $display("trim_logic: busy=%b ten cycles into a search", busy);
        end
        #3 rst_n = 1'b0;
        #1 reset_bad |= reset_state_bad("in a reset during a search");
        repeat (2) @(posedge clk);
        @(negedge clk);
        reset_bad |= reset_state_bad("two cycles into a reset during a search");
        rst_n = 1'b1;
        open_reset_window();
        check_case("search after a reset during a search", 57100, even_parity(57100), 31, 1'b1);
        close_reset_window("reset during a search", reset_bad);

        // Every reading with its right parity
        checks++;
        sweep_failures = 0;
        for (int value = 0; value < 65536; value += sweep_step) begin
            search(value, even_parity(value), sweep_failures < 5, ok,
                   seen_code, seen_valid, seen_fail);
            if (!ok)
                sweep_failures++;
        end
        if (sweep_failures != 0) begin
            failures++;
            $display("trim_logic: %0d readings of the sweep differ from the law", sweep_failures);
        end

        // Wrong parity on every 61st reading
        checks++;
        sweep_failures = 0;
        for (int value = 0; value < 65536; value += 61) begin
            search(value, !even_parity(value), sweep_failures < 5, ok,
                   seen_code, seen_valid, seen_fail);
            if (!ok)
                sweep_failures++;
        end
        if (sweep_failures != 0) begin
            failures++;
            $display("trim_logic: %0d readings with a parity error differ from the law", sweep_failures);
        end

        if (late_unknowns != 0) begin
            failures++;
            $display("trim_logic: %0d clock cycles with an unknown output", late_unknowns);
        end

        $display("trim_logic summary failures=%0d checks=%0d reset_unknowns=%0d",
                 failures, checks, count_ones(unknown_bits));
        $finish;
    end

endmodule
