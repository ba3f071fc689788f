// -----------------------------------------------------------------------------
// sequencer_cosim.v
// One-vector wrapper of the sequencer for d_cosim
// -----------------------------------------------------------------------------

module sequencer_cosim (
    input  wire [20:0] din,
    output wire [8:0]  dout
);

    sequencer core (
        .clk          (din[0]),
        .rst_n        (din[1]),
        .run          (din[2]),
        .gain         (din[3]),
        .cds          (din[20]),
        .nint         (din[19:4]),
        .reset        (dout[0]),
        .autozero     (dout[1]),
        .clamp        (dout[2]),
        .load         (dout[3]),
        .sample       (dout[4]),
        .read         (dout[5]),
        .gain_sel     (dout[6]),
        .adc_sample   (dout[7]),
        .adc_channel  (),
        .adc_baseline (dout[8])
    );

endmodule
