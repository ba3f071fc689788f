// -----------------------------------------------------------------------------
// sequencer_quad_cosim.v
// One-vector wrapper of the four-channel sequencer for d_cosim
// -----------------------------------------------------------------------------

module sequencer_quad_cosim (
    input  wire [20:0] din,
    output wire [13:0] dout
);

    sequencer #(.CHANNELS(4)) core (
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
        .read         (dout[8:5]),
        .gain_sel     (dout[9]),
        .adc_sample   (dout[10]),
        .adc_channel  (dout[12:11]),
        .adc_baseline (dout[13])
    );

endmodule
