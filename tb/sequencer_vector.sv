// -----------------------------------------------------------------------------
// sequencer_vector.sv
// Sequencer with its outputs on one vector
// -----------------------------------------------------------------------------

module sequencer_vector #(
    parameter int CHANNELS = 1
) (
    input  wire                 clk,
    input  wire                 rst_n,
    input  wire                 run,
    input  wire                 gain,
    input  wire                 cds,
    input  wire  [15:0]         nint,
    output wire  [CHANNELS+9:0] outputs
);

    sequencer #(.CHANNELS(CHANNELS)) core (
        .clk          (clk),
        .rst_n        (rst_n),
        .run          (run),
        .gain         (gain),
        .cds          (cds),
        .nint         (nint),
        .reset        (outputs[0]),
        .autozero     (outputs[1]),
        .clamp        (outputs[2]),
        .load         (outputs[3]),
        .sample       (outputs[4]),
        .read         (outputs[CHANNELS+4:5]),
        .gain_sel     (outputs[CHANNELS+5]),
        .adc_sample   (outputs[CHANNELS+6]),
        .adc_channel  (outputs[CHANNELS+8:CHANNELS+7]),
        .adc_baseline (outputs[CHANNELS+9])
    );

endmodule
