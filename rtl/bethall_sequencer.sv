// ----------------------------------------------------------------------------
// bethall_sequencer.sv    SAR conversion and offset calibration sequencer
// ----------------------------------------------------------------------------

module bethall_sequencer (
    input  logic       clk,
    input  logic       en,
    input  logic       dout,
    output logic       bias_en,
    output logic       cal,
    output logic       cal_b,
    output logic       track,
    output logic       track_b,
    output logic       sample_b,
    output logic       strobe,
    output logic [8:0] up_p,
    output logic [8:0] up_n,
    output logic [9:0] code,
    output logic       valid,
    output logic       ready
);

    localparam logic [5:0] WAIT_LAST  = 6'd39;
    localparam logic [3:0] CAL_LAST   = 4'd7;
    localparam logic [3:0] LSB_PHASE  = 4'd9;
    localparam logic [3:0] ARM_PHASE  = 4'd11;
    localparam logic [3:0] LAST_PHASE = 4'd12;

    typedef enum logic [1:0] {IDLE, WAIT, CONVERT} state_t;

    state_t             state;
    logic               en_meta;
    logic               en_sync;
    logic [5:0]         wait_count;
    logic [3:0]         phase;
    logic [3:0]         cal_count;
    logic [9:1]         decisions;
    logic               compare;
    logic               top_armed;
    logic               top_open;
    logic signed [12:0] offset_sum;

    // Result of the conversion that ends at this edge
    logic signed [9:0]  converted;
    logic signed [14:0] difference;
    logic signed [11:0] rounded;
    logic signed [9:0]  corrected;

    assign converted  = {~decisions[9], decisions[8:1], ~dout};
    assign difference = (15'(converted) <<< 3) - 15'(offset_sum) + 15'sd4;
    assign rounded    = 12'(difference >>> 3);
    assign corrected  = (rounded > 12'sd511)  ? 10'sd511  :
                        (rounded < -12'sd512) ? -10'sd512 : rounded[9:0];

    // Outputs decoded from registers
    assign bias_en  = en_sync;
    assign cal_b    = ~cal;
    assign track_b  = ~track;
    assign sample_b = top_armed & top_open;

    // The gate is glitch-free because compare changes just after the rising edge, while the low phase is off
    assign strobe = compare & ~clk;

    // EN synchroniser
    always_ff @(posedge clk or negedge en)
        if (!en) {en_sync, en_meta} <= 2'b00;
        else     {en_sync, en_meta} <= {en_meta, 1'b1};

    // Top plate opens half a clock after arming
    always_ff @(negedge clk or negedge en)
        if (!en) top_open <= 1'b0;
        else     top_open <= top_armed;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            state      <= IDLE;
            wait_count <= '0;
            phase      <= '0;
            cal_count  <= '0;
            decisions  <= '0;
            compare    <= 1'b0;
            top_armed  <= 1'b0;
            offset_sum <= '0;
            track      <= 1'b1;
            up_p       <= '0;
            up_n       <= '0;
            cal        <= 1'b1;
            code       <= '0;
            valid      <= 1'b0;
            ready      <= 1'b0;
        end else begin
            valid <= 1'b0;

            case (state)
                IDLE:
                    if (en_sync) state <= WAIT;

                WAIT:
                    if (wait_count >= WAIT_LAST) begin
                        state     <= CONVERT;
                        phase     <= LAST_PHASE;
                        top_armed <= 1'b1;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end

                CONVERT: begin
                    phase <= (phase >= LAST_PHASE) ? 4'd0 : phase + 1'b1;

                    // Sampling edge, sign decision follows
                    if (phase == LAST_PHASE) begin
                        track   <= 1'b0;
                        compare <= 1'b1;
                    end

                    // Bit decision, lift the lower side
                    if (phase < LSB_PHASE) begin
                        decisions[9 - phase] <= ~dout;
                        if (dout) up_n[8 - phase] <= 1'b1;
                        else      up_p[8 - phase] <= 1'b1;
                    end

                    // Write clock, tracking restarts
                    if (phase == LSB_PHASE) begin
                        compare   <= 1'b0;
                        top_armed <= 1'b0;
                        track     <= 1'b1;
                        up_p      <= '0;
                        up_n      <= '0;
                        if (cal) begin
                            offset_sum <= offset_sum + 13'(converted);
                            cal_count  <= cal_count + 1'b1;
                            if (cal_count >= CAL_LAST) begin
                                cal   <= 1'b0;
                                ready <= 1'b1;
                            end
                        end else begin
                            code  <= corrected;
                            valid <= 1'b1;
                        end
                    end

                    if (phase == ARM_PHASE)
                        top_armed <= 1'b1;
                end

                default:
                    state <= IDLE;
            endcase
        end
    end
endmodule
