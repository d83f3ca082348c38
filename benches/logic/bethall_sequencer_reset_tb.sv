// ----------------------------------------------------------------------------
// bethall_sequencer_reset_tb.sv    Sequencer reset from unknown registers
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bethall_sequencer_reset_tb;

    localparam real PERIOD      = 500.0;
    localparam int  OUTPUT_BITS = 37;

    // The first code comes 157.5 clocks after EN and one follows every 13
    localparam int  CODES        = 3;
    localparam int  CODES_WITHIN = 200;

    // EN is low from the start without an edge, so only the clock can clear
    // the registers, as the level-sensitive reset of the cells would
    logic       clk  = 1'b0;
    logic       en   = 1'b0;
    logic       dout = 1'b0;
    logic       running  = 1'b0;
    logic       checking = 1'b0;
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

    always #(PERIOD / 2) if (running) clk = ~clk;

    // Comparator answers that alternate with each strobe
    always @(posedge strobe) dout <= #20 ~dout;

    wire [OUTPUT_BITS-1:0] outputs = {bias_en, cal, cal_b, track, track_b, sample_b, strobe,
                                      up_p, up_n, code, valid, ready};

    logic [OUTPUT_BITS-1:0] unknown = '0;
    int                     codes   = 0;

    function automatic int count_unknown(input logic [OUTPUT_BITS-1:0] value);
        int count = 0;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (value[index] === 1'bx || value[index] === 1'bz) count++;
        return count;
    endfunction

    // Every register of the sequencer must start wholly unknown
    function automatic int known_registers();
        int count = 0;
        if (dut.state      !== 'x) count++;
        if (dut.en_meta    !== 'x) count++;
        if (dut.en_sync    !== 'x) count++;
        if (dut.wait_count !== 'x) count++;
        if (dut.phase      !== 'x) count++;
        if (dut.cal_count  !== 'x) count++;
        if (dut.decisions  !== 'x) count++;
        if (dut.compare    !== 'x) count++;
        if (dut.top_armed  !== 'x) count++;
        if (dut.top_open   !== 'x) count++;
        if (dut.offset_sum !== 'x) count++;
        if (dut.track      !== 'x) count++;
        if (dut.up_p       !== 'x) count++;
        if (dut.up_n       !== 'x) count++;
        if (dut.cal        !== 'x) count++;
        if (dut.code       !== 'x) count++;
        if (dut.valid      !== 'x) count++;
        if (dut.ready      !== 'x) count++;
        return count;
    endfunction

    function automatic logic [OUTPUT_BITS-1:0] unknown_bits(input logic [OUTPUT_BITS-1:0] value);
        logic [OUTPUT_BITS-1:0] flags;
        for (int index = 0; index < OUTPUT_BITS; index++)
            flags[index] = value[index] === 1'bx || value[index] === 1'bz;
        return flags;
    endfunction

    // Outputs after reset, in both clock phases, through a start-up and codes
    always @(posedge clk or negedge clk)
        if (checking) begin
            #5;
            unknown |= unknown_bits(outputs);
        end

    always @(posedge valid) if (checking) codes++;

    initial begin
        #1;
        if (known_registers() != 0) begin
            $display("reset test: %0d registers are known before any clock, the test cannot run", known_registers());
            $finish;
        end
        $display("outputs unknown before reset: %0d of %0d", count_unknown(outputs), OUTPUT_BITS);

        // Two clocks with EN low, then a start-up and three codes
        running = 1'b1;
        #(2 * PERIOD);
        checking = 1'b1;
        #(4 * PERIOD + 100.0);
        en = 1'b1;
        fork
            wait (codes == CODES);
            #(CODES_WITHIN * PERIOD);
        join_any
        disable fork;
        #(2 * PERIOD);

        $display("reset_codes = %0d", codes);
        $display("unknown_outputs = %0d", $countones(unknown));
        if (codes != CODES)
            $fatal(1, "reset test: %0d codes within %0d clocks of EN, not %0d", codes, CODES_WITHIN, CODES);
        $finish;
    end
endmodule
