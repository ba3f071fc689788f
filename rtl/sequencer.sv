// -----------------------------------------------------------------------------
// sequencer.sv
// Frame sequencer with Gray-coded integration counter
// -----------------------------------------------------------------------------

module sequencer #(
    parameter int CHANNELS = 1
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                run,
    input  logic                gain,
    input  logic                cds,
    input  logic [15:0]         nint,
    output logic                reset,
    output logic                autozero,
    output logic                clamp,
    output logic                load,
    output logic                sample,
    output logic [CHANNELS-1:0] read,
    output logic                gain_sel,
    output logic                adc_sample,
    output logic [1:0]          adc_channel,
    output logic                adc_baseline
);

    // -------------------------------------------------------------------------
    // Frame state
    // -------------------------------------------------------------------------

    typedef enum logic [1:0] {PARK = 2'd0, RESET_PHASE = 2'd1, INTEGRATE = 2'd2} mode_t;

    localparam logic [4:0]  LAST_RESET_CYCLE = 5'd19;
    localparam logic [4:0]  LAST_READ_CYCLE  = 5'(2 * CHANNELS);
    localparam logic [4:0]  SAMPLE_CYCLE     = 5'(2 * CHANNELS + 1);
    localparam logic [15:0] NINT_MIN         = 16'd2;
    localparam logic [15:0] LOAD_CYCLES      = 16'd4;
    localparam int          LAST_LEG         = CHANNELS - 1;

    // CDS mode: the baselines are sampled at c = 8 after reset falls and read
    // two cycles apart from c = 9, and Ch rejoins OUT once the last is read.
    // Ch then needs four cycles to pull OUT back, which sets the NINT floor.
    localparam logic [15:0] BASE_SAMPLE      = 16'd8;
    localparam logic [15:0] BASE_READ        = 16'd9;
    localparam logic [15:0] BASE_END         = 16'(9 + 2 * CHANNELS);
    localparam logic [15:0] NINT_MIN_CDS     = 16'(13 + 2 * CHANNELS);

    // With several channels the last leg stays closed between frames, so
    // that the shared buffer's input never floats.
    localparam bit          HOLD_LAST_LEG    = (CHANNELS > 1);

    if (CHANNELS != 1 && CHANNELS != 4) begin : channels_check
        $error("sequencer: CHANNELS must be 1 or 4");
    end

    function automatic logic [15:0] to_gray(input logic [15:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [15:0] from_gray(input logic [15:0] code);
        logic [15:0] value;
        value[15] = code[15];
        for (int i = 14; i >= 0; i--) value[i] = value[i + 1] ^ code[i];
        return value;
    endfunction

    mode_t       mode, mode_next;
    logic [4:0]  cycle, cycle_next;
    logic [15:0] count, count_next;
    logic [15:0] nint_gray;
    logic        gain_latched;
    logic        cds_latched;
    logic        short_frame;
    logic        have_frame, have_frame_next;
    logic        stop;
    logic        frame_start;

    logic [15:0] nint_floor, nint_clipped;
    assign nint_floor   = cds ? NINT_MIN_CDS : NINT_MIN;
    assign nint_clipped = (nint < nint_floor) ? nint_floor : nint;

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------

    always_comb begin
        mode_next       = mode;
        cycle_next      = cycle;
        count_next      = count;
        have_frame_next = have_frame;
        frame_start     = 1'b0;

        unique case (mode)
            PARK: begin
                if (run) begin
                    frame_start     = 1'b1;
                    have_frame_next = 1'b0;
                end
            end
            RESET_PHASE: begin
                if (stop && cycle == LAST_READ_CYCLE) begin
                    mode_next = PARK;
                end else if (cycle == LAST_RESET_CYCLE) begin
                    mode_next  = INTEGRATE;
                    count_next = 16'd0;
                end else begin
                    cycle_next = cycle + 5'd1;
                end
            end
            INTEGRATE: begin
                count_next = to_gray(from_gray(count) + 16'd1);
                if (count_next == nint_gray) begin
                    frame_start     = 1'b1;
                    have_frame_next = 1'b1;
                end
            end
            default: mode_next = PARK;
        endcase

        if (frame_start) begin
            mode_next  = RESET_PHASE;
            cycle_next = 5'd0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode         <= PARK;
            cycle        <= 5'd0;
            count        <= 16'd0;
            nint_gray    <= to_gray(NINT_MIN);
            gain_latched <= 1'b0;
            cds_latched  <= 1'b0;
            short_frame  <= 1'b1;
            have_frame   <= 1'b0;
            stop         <= 1'b0;
        end else begin
            mode       <= mode_next;
            cycle      <= cycle_next;
            count      <= count_next;
            have_frame <= have_frame_next;
            if (frame_start) begin
                nint_gray    <= to_gray(nint_clipped);
                gain_latched <= gain;
                cds_latched  <= cds;
                short_frame  <= nint_clipped <= LOAD_CYCLES;
                stop         <= !run;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Strobes
    // -------------------------------------------------------------------------

    // Edges at half cycles come from falling-edge registers. Each strobe is the
    // AND (or OR) of one rising-edge and one falling-edge register, and only one
    // of the two moves at any edge, so the gate output cannot glitch.

    logic in_reset, in_park, in_integrate;
    logic early_count, early_count_next;
    logic reading, reading_next;
    assign in_park          = (mode == PARK);
    assign in_reset         = (mode == RESET_PHASE);
    assign in_integrate     = (mode == INTEGRATE);
    assign early_count      = (count[15:2] == 14'd0);
    assign early_count_next = (count_next[15:2] == 14'd0);
    assign reading          = in_reset && have_frame;
    assign reading_next     = (mode_next == RESET_PHASE) && have_frame_next;

    // Cycles since reset fell, and the baseline window of a CDS frame
    logic [15:0] elapsed, elapsed_next;
    logic        baseline, baseline_next;
    assign elapsed       = from_gray(count);
    assign elapsed_next  = from_gray(count_next);
    assign baseline      = in_integrate && cds_latched;
    assign baseline_next = (mode_next == INTEGRATE) && cds_latched;

    logic autozero_rise, clamp_rise, load_rise, reset_rise;
    logic autozero_fall, clamp_fall, load_fall, reset_fall;
    logic sample_rise, adc_rise, gain_rise;
    logic [CHANNELS-1:0] read_rise, read_fall;
    logic [1:0]          channel_fall;
    logic                baseline_fall;

    localparam logic [CHANNELS-1:0] READ_HELD = HOLD_LAST_LEG ? CHANNELS'(1) << LAST_LEG : '0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            autozero_rise <= 1'b1;
            clamp_rise    <= 1'b1;
            load_rise     <= 1'b1;
            reset_rise    <= 1'b0;
            read_rise     <= '0;
            sample_rise   <= 1'b0;
            adc_rise      <= 1'b0;
            gain_rise     <= 1'b0;
        end else begin
            autozero_rise <= (mode_next == PARK) || (mode_next == RESET_PHASE && cycle_next < 5'd16);
            clamp_rise    <= (mode_next == PARK) || (mode_next == RESET_PHASE && cycle_next < 5'd17);
            load_rise     <= (mode_next != INTEGRATE) || short_frame || early_count_next;
            reset_rise    <= (mode_next == RESET_PHASE) && cycle_next >= 5'd16;
            for (int k = 0; k < CHANNELS; k++)
                read_rise[k] <= (reading_next && cycle_next == 5'(2 * k + 1))
                             || (baseline_next && elapsed_next == BASE_READ + 16'(2 * k));
            adc_rise      <= (reading_next && cycle_next[0] && cycle_next < SAMPLE_CYCLE)
                          || (baseline_next && elapsed_next[0] && elapsed_next >= BASE_READ
                              && elapsed_next < BASE_END);
            sample_rise   <= ((mode_next == INTEGRATE)
                              && !(baseline_next && elapsed_next >= BASE_SAMPLE && elapsed_next < BASE_END))
                          || (mode_next == RESET_PHASE && cycle_next >= SAMPLE_CYCLE);
            gain_rise     <= frame_start ? gain : gain_latched;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            autozero_fall <= 1'b1;
            clamp_fall    <= 1'b1;
            load_fall     <= 1'b1;
            reset_fall    <= 1'b0;
            read_fall     <= READ_HELD;
            channel_fall  <= 2'd0;
            baseline_fall <= 1'b0;
        end else begin
            autozero_fall <= in_park || (in_reset && cycle < 5'd16);
            clamp_fall    <= in_park || (in_reset && cycle < 5'd17);
            load_fall     <= !in_integrate || short_frame || early_count;
            reset_fall    <= in_reset && cycle >= 5'd16;
            for (int k = 0; k < CHANNELS; k++) begin
                if (READ_HELD[k])
                    read_fall[k] <= !((reading && cycle < 5'(2 * k + 1))
                                      || (baseline && elapsed >= BASE_SAMPLE
                                          && elapsed < BASE_READ + 16'(2 * k)));
                else
                    read_fall[k] <= (reading && cycle == 5'(2 * k + 1))
                                 || (baseline && elapsed == BASE_READ + 16'(2 * k));
            end
            // Leg k reads at cycles 1 + 2k and 2 + 2k, so after the first
            // sample cycle / 2 names the channel of the next read. The
            // baselines are read eight cycles later in the count.
            if (reading && cycle >= 5'd2 && cycle < LAST_READ_CYCLE)
                channel_fall <= cycle[2:1];
            else if (baseline && elapsed >= BASE_READ + 16'd1 && elapsed < BASE_END - 16'd1)
                channel_fall <= 2'((elapsed - BASE_SAMPLE) >> 1);
            else
                channel_fall <= 2'd0;
            baseline_fall <= baseline && elapsed >= BASE_SAMPLE && elapsed < BASE_END - 16'd1;
        end
    end

    assign autozero    = autozero_rise & autozero_fall;
    assign clamp       = clamp_rise & clamp_fall;
    assign load        = load_rise & load_fall;
    assign reset       = reset_rise & reset_fall;
    assign read        = read_rise | read_fall;
    assign sample      = sample_rise;
    assign adc_sample  = adc_rise;
    assign gain_sel    = gain_rise;
    assign adc_channel  = channel_fall;
    assign adc_baseline = baseline_fall;

endmodule
