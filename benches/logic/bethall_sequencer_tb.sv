// ----------------------------------------------------------------------------
// bethall_sequencer_tb.sv    Sequencer testbench around a channel model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bethall_sequencer_tb;

    // ------------------------------------------------------------------------
    // Channel and timing
    // ------------------------------------------------------------------------

    localparam real VREF           = 0.25;
    localparam real LSB            = VREF / 512.0;
    localparam real PERIOD         = 500.0;
    localparam real DECISION_DELAY = 20.0;
    localparam real SETTLE         = 5.0;

    // Rising edges counted from the first one that sees EN high
    localparam int SYNC_EDGE       = 2;
    localparam int ARM_EDGE        = 43;
    localparam int SAMPLE_EDGE     = 44;
    localparam int WRITE_PHASE     = 10;
    localparam int ARM_PHASE       = 12;
    localparam int CONVERSION      = 13;
    localparam int CAL_CONVERSIONS = 8;
    localparam int READY_EDGE      = SAMPLE_EDGE + (CAL_CONVERSIONS - 1) * CONVERSION + WRITE_PHASE;
    localparam int FIRST_CODE_EDGE = READY_EDGE + CONVERSION;

    // The top bench raises EN 250 ns ahead of a rising edge and reads 78.75 us
    localparam real TOP_LEAD       = 250.0;
    localparam real TOP_FIRST_CODE = 78750.0;

    localparam int MAX_FIELDS  = 1100;
    localparam int PRINT_LIMIT = 100;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic       clk  = 1'b0;
    logic       en   = 1'b0;
    logic       dout = 1'b0;
    logic       bias_en, cal, cal_b, track, track_b, sample_b, strobe, valid, ready;
    logic [8:0] up_p, up_n;
    logic [9:0] code;

    bethall_sequencer dut (
        .clk      (clk),
        .en       (en),
        .dout     (dout),
        .bias_en  (bias_en),
        .cal      (cal),
        .cal_b    (cal_b),
        .track    (track),
        .track_b  (track_b),
        .sample_b (sample_b),
        .strobe   (strobe),
        .up_p     (up_p),
        .up_n     (up_n),
        .code     (code),
        .valid    (valid),
        .ready    (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int         failures      = 0;
    int         codes_checked = 0;
    int         codes_planned = 0;
    int         sessions      = 0;
    int         edges         = 0;
    int         word;
    logic [9:0] held_code;
    logic [8:0] lifted_p, lifted_n;
    real        enable_time;
    real        first_code_delay;
    real        top_first_code = 0.0;
    logic       first_code_seen;
    logic       check_reset_values = 1'b0;

    function automatic void fail(input string message);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL %0.1f ns: %s", $realtime, message);
    endfunction

    // ------------------------------------------------------------------------
    // Channel model
    // ------------------------------------------------------------------------

    // Converter input in LSB: the offset, plus the shorted-input noise while
    // CAL is high or the plate signal otherwise
    real offset_lsb;
    real noise_lsb [0:CAL_CONVERSIONS-1];
    real field_lsb [0:MAX_FIELDS-1];
    int  field_count;

    real  sampled_v;
    logic decision = 1'b0;

    function automatic real noise(input int conversion);
        return conversion < CAL_CONVERSIONS ? noise_lsb[conversion] : 0.0;
    endfunction

    function automatic real plate(input int conversion);
        int index = conversion - CAL_CONVERSIONS;
        return index >= 0 && index < field_count ? field_lsb[index] : 0.0;
    endfunction

    function automatic real planned_input(input int conversion);
        return offset_lsb + (conversion < CAL_CONVERSIONS ? noise(conversion) : plate(conversion));
    endfunction

    // Binary groups of 256 to 1 units and a dummy unit, 512 units a side
    function automatic real dac_volts(input logic [8:0] up);
        real lifted = 0.0;
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if (up[bit_index]) lifted += 2.0 ** bit_index;
        return VREF * lifted / 512.0;
    endfunction

    // The top plates carry the inverted sample, and DOUT is high when TOP_P
    // lies above TOP_N
    always @(posedge strobe) begin
        decision = (dac_volts(up_p) - dac_volts(up_n) - sampled_v) > 0.0;
        dout <= #(DECISION_DELAY) decision;
    end

    // Bottom-plate sampling: the top plates open first and hold the input
    always @(posedge sample_b) begin
        int conversion;
        if (en) begin
            if (edges < ARM_EDGE || (edges - ARM_EDGE) % CONVERSION != 0)
                fail($sformatf("top plates opened after edge %0d, outside a sampling slot", edges));
            if (!track)
                fail("top plates opened after the bottom plates left the input");
            if (up_p !== '0 || up_n !== '0)
                fail($sformatf("top plates opened with groups lifted (up_p %b, up_n %b)", up_p, up_n));
            conversion = (edges - ARM_EDGE) / CONVERSION;
            sampled_v  = LSB * (offset_lsb + (cal ? noise(conversion) : plate(conversion)));
        end
    end

    always @(negedge track)
        if (en && !sample_b)
            fail("bottom plates left the input while the top plates were still closed");

    // ------------------------------------------------------------------------
    // Expected results
    // ------------------------------------------------------------------------

    function automatic int raw_code(input real input_lsb);
        real floored = $floor(input_lsb);
        if (floored > 511.0)  return 511;
        if (floored < -512.0) return -512;
        return int'(floored);
    endfunction

    // Raw code less a word with three fraction bits, rounded half up
    function automatic int calibrated_code(input int raw, input int word);
        real rounded = $floor(raw - word / 8.0 + 0.5);
        if (rounded > 511.0)  return 511;
        if (rounded < -512.0) return -512;
        return int'(rounded);
    endfunction

    // ------------------------------------------------------------------------
    // Cycle checks
    // ------------------------------------------------------------------------

    function automatic logic armed_after(input int edge_count);
        int phase;
        if (edge_count == ARM_EDGE) return 1'b1;
        if (edge_count < SAMPLE_EDGE) return 1'b0;
        phase = (edge_count - SAMPLE_EDGE) % CONVERSION;
        return phase < WRITE_PHASE || phase == ARM_PHASE;
    endfunction

    function automatic void expect_bit(input string name, input logic actual, input logic expected);
        if (actual !== expected)
            fail($sformatf("edge %0d: %s is %b, expected %b", edges, name, actual, expected));
    endfunction

    function automatic void check_reset(input string when);
        if ({bias_en, cal, cal_b, track, track_b, sample_b, strobe, valid, ready} !== 9'b010100000 ||
            up_p !== '0 || up_n !== '0 || code !== '0)
            fail($sformatf("%s: outputs not at reset (bias_en %b cal %b cal_b %b track %b track_b %b sample_b %b strobe %b valid %b ready %b up_p %b up_n %b code %b)",
                           when, bias_en, cal, cal_b, track, track_b, sample_b, strobe, valid, ready, up_p, up_n, code));
    endfunction

    function automatic void check_rising();
        int   phase, conversion, raw, expected;
        logic converting, writing;

        converting = edges >= SAMPLE_EDGE;
        phase      = converting ? (edges - SAMPLE_EDGE) % CONVERSION : -1;
        conversion = converting ? (edges - SAMPLE_EDGE) / CONVERSION : -1;

        // Control outputs
        expect_bit("bias_en",  bias_en,  edges >= SYNC_EDGE);
        expect_bit("cal",      cal,      edges < READY_EDGE);
        expect_bit("cal_b",    cal_b,    edges >= READY_EDGE);
        expect_bit("ready",    ready,    edges >= READY_EDGE);
        expect_bit("track",    track,    !(converting && phase < WRITE_PHASE));
        expect_bit("track_b",  track_b,  converting && phase < WRITE_PHASE);
        expect_bit("sample_b", sample_b, armed_after(edges) && armed_after(edges - 1));
        expect_bit("strobe",   strobe,   1'b0);

        // Monotonic switching: one group of the lower side a clock, MSB first
        if (converting && phase >= 1 && phase < WRITE_PHASE) begin
            if (decision) lifted_n[9 - phase] = 1'b1;
            else          lifted_p[9 - phase] = 1'b1;
        end else begin
            lifted_p = '0;
            lifted_n = '0;
        end
        if (up_p !== lifted_p || up_n !== lifted_n)
            fail($sformatf("edge %0d: groups up_p %b up_n %b, expected %b %b", edges, up_p, up_n, lifted_p, lifted_n));

        // Write clock, CODE holds between writes
        writing = converting && phase == WRITE_PHASE && conversion >= CAL_CONVERSIONS;
        expect_bit("valid", valid, writing);
        if (converting && phase == WRITE_PHASE) begin
            raw = raw_code(planned_input(conversion));
            if (conversion < CAL_CONVERSIONS) begin
                word += raw;
            end else begin
                expected = calibrated_code(raw, word);
                codes_checked++;
                if (code !== expected[9:0])
                    fail($sformatf("edge %0d: code %0d, expected %0d (conversion %0d, input %0.3f LSB, word %0d)",
                                   edges, $signed(code), expected, conversion, planned_input(conversion), word));
            end
        end
        if (!writing && code !== held_code)
            fail($sformatf("edge %0d: code moved from %0d to %0d without a write", edges, $signed(held_code), $signed(code)));
        held_code = code;
    endfunction

    function automatic void check_falling();
        int   phase;
        logic converting;

        converting = edges >= SAMPLE_EDGE;
        phase      = converting ? (edges - SAMPLE_EDGE) % CONVERSION : -1;
        expect_bit("sample_b in the low half", sample_b, armed_after(edges));
        expect_bit("strobe in the low half",   strobe,   converting && phase < WRITE_PHASE);
    endfunction

    always @(posedge clk) begin
        if (en) edges++;
        #(SETTLE);
        if (en)                      check_rising();
        else if (check_reset_values) check_reset("rising edge with EN low");
    end

    always @(negedge clk) begin
        #(SETTLE);
        if (en)                      check_falling();
        else if (check_reset_values) check_reset("falling edge with EN low");
    end

    // EN low clears every output without a clock
    always @(negedge en) begin
        edges = 0;
        #2;
        check_reset("2 ns after EN fell");
    end

    // First code
    always @(posedge valid) begin
        if (en && !first_code_seen) begin
            first_code_seen = 1'b1;
            if (sessions == 1) top_first_code = $realtime - enable_time;
            if ($abs($realtime - enable_time - first_code_delay) > 0.001)
                fail($sformatf("first code %0.2f ns after EN, expected %0.2f ns",
                               $realtime - enable_time, first_code_delay));
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    int seed = 20251;

    task automatic set_noise(input real n0, n1, n2, n3, n4, n5, n6, n7);
        noise_lsb[0] = n0; noise_lsb[1] = n1; noise_lsb[2] = n2; noise_lsb[3] = n3;
        noise_lsb[4] = n4; noise_lsb[5] = n5; noise_lsb[6] = n6; noise_lsb[7] = n7;
    endtask

    // Converter inputs from first to last LSB, each in the middle of its code
    // with up to 0.4 LSB of scatter
    task automatic sweep(input int first, input int last, input int step);
        for (int target = first; target <= last; target += step) begin
            field_lsb[field_count] = target + 0.5 + ($random(seed) % 400) / 1000.0 - offset_lsb;
            field_count++;
        end
    endtask

    task automatic add_input(input real target);
        field_lsb[field_count] = target - offset_lsb;
        field_count++;
    endtask

    function automatic string state_name();
        case (dut.state)
            2'd0:    return "IDLE";
            2'd1:    return "WAIT";
            2'd2:    return cal ? "calibration" : "conversion";
            default: return "unknown";
        endcase
    endfunction

    // Raise EN lead ns ahead of a rising edge, run until drop_edge, drop EN
    // fraction of a clock later in the named state, and hold it low
    task automatic session(input real lead, input int drop_edge, input real fraction,
                           input string state, input real low);
        real next_rise;

        next_rise = PERIOD / 2 + PERIOD * $ceil(($realtime - PERIOD / 2) / PERIOD);
        if (next_rise - lead < $realtime + 10.0) next_rise += PERIOD;
        #(next_rise - lead - $realtime);

        word             = 0;
        held_code        = '0;
        lifted_p         = '0;
        lifted_n         = '0;
        first_code_seen  = 1'b0;
        enable_time      = $realtime;
        first_code_delay = lead + (FIRST_CODE_EDGE - 1) * PERIOD;
        en               = 1'b1;
        sessions++;

        for (int conversion = CAL_CONVERSIONS; edge_of(conversion, WRITE_PHASE) <= drop_edge; conversion++)
            codes_planned++;

        wait (edges == drop_edge);
        #(fraction * PERIOD);
        if (state_name() != state)
            fail($sformatf("EN dropped in %s, meant for %s", state_name(), state));
        en = 1'b0;
        #(low);
    endtask

    // Drop edge for a conversion and a phase (0 samples, 10 writes)
    function automatic int edge_of(input int conversion, input int phase);
        return SAMPLE_EDGE + conversion * CONVERSION + phase;
    endfunction

    // ------------------------------------------------------------------------
    // Sessions
    // ------------------------------------------------------------------------

    initial begin
        #(3 * PERIOD);
        check_reset_values = 1'b1;

        // Small offset, whole range and beyond, word of 4 (half an LSB)
        offset_lsb  = 0.3;
        set_noise(0, 1, -1, 0, 2, 0, -1, 3);
        field_count = 0;
        sweep(-530, 530, 1);
        add_input(-5000.3); add_input(5000.3); add_input(-1000.6); add_input(1000.6);
        session(TOP_LEAD, edge_of(CAL_CONVERSIONS + field_count, 4), 0.7, "conversion", 3 * PERIOD);

        // Large positive offset, word 2403
        offset_lsb  = 300.6;
        set_noise(0, 0, 1, 0, 0, 0, 1, 1);
        field_count = 0;
        sweep(-600, 600, 37);
        add_input(-5000.3); add_input(5000.3);
        session(100.0, edge_of(CAL_CONVERSIONS + field_count - 1, WRITE_PHASE), 0.1, "conversion", PERIOD);

        // Large negative offset, word -2407
        offset_lsb  = -300.25;
        set_noise(0, -1, 0, 1, 0, 0, -1, 2);
        field_count = 0;
        sweep(-600, 600, 41);
        add_input(-5000.3); add_input(5000.3);
        session(400.0, edge_of(CAL_CONVERSIONS + field_count, ARM_PHASE), 0.7, "conversion", 2 * PERIOD);

        // Offset beyond the top of the range, every calibration code 511
        offset_lsb  = 530.4;
        set_noise(0, 0, 0, 0, 0, 0, 0, 0);
        field_count = 0;
        sweep(-600, 600, 53);
        session(30.0, edge_of(CAL_CONVERSIONS + field_count, 0), 0.2, "conversion", 4 * PERIOD);

        // Offset beyond the bottom, every calibration code -512
        offset_lsb  = -540.7;
        set_noise(0, 0, 0, 0, 0, 0, 0, 0);
        field_count = 0;
        sweep(-600, 600, 53);
        session(470.0, edge_of(CAL_CONVERSIONS + field_count, 11), 0.3, "conversion", PERIOD);

        // EN dropped before the codes
        offset_lsb  = -5.7;
        set_noise(0, 1, 2, 3, -3, -2, -1, 1);
        field_count = 0;
        session(200.0, 1, 0.3, "IDLE", 200.0);
        session(320.0, 2, 0.6, "IDLE", 3 * PERIOD);
        session(60.0, 20, 0.4, "WAIT", 2 * PERIOD);
        session(180.0, ARM_EDGE - 1, 0.7, "WAIT", PERIOD);
        session(330.0, ARM_EDGE, 0.7, "calibration", PERIOD);
        session(260.0, edge_of(0, 0), 0.2, "calibration", 2 * PERIOD);
        session(140.0, edge_of(3, 5), 0.7, "calibration", PERIOD);
        session(380.0, edge_of(7, 9), 0.6, "calibration", 2 * PERIOD);
        session(90.0, edge_of(7, WRITE_PHASE), 0.1, "conversion", PERIOD);

        // The unused state code returns to IDLE at the next edge
        fork
            session(150.0, 22, 0.5, "WAIT", PERIOD);
            begin
                wait (edges == 20);
                #(0.3 * PERIOD);
                $deposit(dut.state, 2'b11);
                wait (edges == 21);
                #(SETTLE);
                if (dut.state !== 2'd0)
                    fail($sformatf("state %b did not return to IDLE", dut.state));
            end
        join

        // Recovery, word 99
        offset_lsb  = 12.55;
        set_noise(0, 1, 0, 2, -1, 0, 1, 0);
        field_count = 0;
        sweep(-520, 520, 65);
        add_input(-0.45); add_input(0.45);
        session(250.0, edge_of(CAL_CONVERSIONS + field_count, 2), 0.3, "conversion", 2 * PERIOD);

        if (codes_checked != codes_planned)
            fail($sformatf("%0d codes checked, %0d planned", codes_checked, codes_planned));
        if (top_first_code != TOP_FIRST_CODE)
            fail($sformatf("first code of the first session %0.2f ns after EN, the top bench reads %0.2f ns",
                           top_first_code, TOP_FIRST_CODE));
        if (failures > PRINT_LIMIT)
            $display("%0d more failures not printed", failures - PRINT_LIMIT);
        $display("sessions = %0d", sessions);
        $display("first_code_us = %0.3f", top_first_code / 1000.0);
        $display("codes_checked = %0d", codes_checked);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
