// -----------------------------------------------------------------------------
// sequencer_reset_tb.sv
// Unknown-output test of the sequencer after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset_tb #(
    parameter int CHANNELS = 1
);

    localparam int MIN_EDGES          = 1400;
    localparam int MIN_BASELINE_EDGES = 40;
    localparam int OUTPUTS            = CHANNELS + 10;
    localparam int BASELINE           = CHANNELS + 9;

    logic                clk = 1'b0;
    logic                rst_n = 1'b1;
    logic                run = 1'b0;
    logic                gain = 1'b0;
    logic                cds = 1'b0;
    logic [15:0]         nint = 16'd5;
    wire  [OUTPUTS-1:0]  outputs;

    sequencer_vector #(.CHANNELS(CHANNELS)) dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .run     (run),
        .gain    (gain),
        .cds     (cds),
        .nint    (nint),
        .outputs (outputs)
    );

    always #50 clk = ~clk;

    // -------------------------------------------------------------------------
    // Unknown outputs at every edge after the first reset
    // -------------------------------------------------------------------------

    bit checking = 1'b0;
    int edges = 0;
    int baseline_edges = 0;
    int unknown_outputs = 0;

    always @(negedge rst_n) checking = 1'b1;

    always @(posedge clk or negedge clk) begin
        #20;
        if (checking) begin
            edges++;
            if (outputs[BASELINE] === 1'b1) baseline_edges++;
            for (int i = 0; i < OUTPUTS; i++) begin
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                    unknown_outputs++;
                    $display("UNKNOWN %t  output bit %0d seen %b", $realtime, i, outputs[i]);
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
        #30;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 12);

        // Registers are unknown until the first reset
        #10;
        rst_n = 1'b0;
        cycles(4);
        rst_n = 1'b1;
        cycles(3);

        // Frames, a RUN toggle, then frames in low gain
        run = 1'b1;
        cycles(80);
        run = 1'b0;
        cycles(60);
        gain = 1'b1;
        nint = 16'd0;
        run = 1'b1;
        cycles(120);

        // CDS frames at the NINT floor, then RSTN during a baseline read
        cds = 1'b1;
        cycles(300);
        wait (outputs[BASELINE] === 1'b1);
        cycles(1);
        rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        cycles(70);
        run = 1'b0;
        cycles(60);

        if (edges < MIN_EDGES) begin
            $display("ERROR only %0d edges checked, %0d needed", edges, MIN_EDGES);
            $fatal(1);
        end
        if (baseline_edges < MIN_BASELINE_EDGES) begin
            $display("ERROR adc_baseline high at only %0d edges, %0d needed", baseline_edges,
                     MIN_BASELINE_EDGES);
            $fatal(1);
        end
        $display("edges checked: %0d (adc_baseline high at %0d)", edges, baseline_edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
