// ----------------------------------------------------------------------------
// bethall_sequencer_cosim.sv    Sequencer with vector ports for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The Icarus shim of d_cosim drops a port wider than 32 bits, so the outputs
// are split into the analog controls and the result.
module bethall_sequencer_cosim (
    input  wire [2:0]  inputs,
    output wire [24:0] controls,
    output wire [11:0] result
);

    bethall_sequencer sequencer (
        .clk      (inputs[0]),
        .en       (inputs[1]),
        .dout     (inputs[2]),
        .bias_en  (controls[0]),
        .cal      (controls[1]),
        .cal_b    (controls[2]),
        .track    (controls[3]),
        .track_b  (controls[4]),
        .sample_b (controls[5]),
        .strobe   (controls[6]),
        .up_p     (controls[15:7]),
        .up_n     (controls[24:16]),
        .code     (result[9:0]),
        .valid    (result[10]),
        .ready    (result[11])
    );
endmodule
