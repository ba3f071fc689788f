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
    input  logic [15:0]         nint,
    output logic                reset,
    output logic                autozero,
    output logic                clamp,
    output logic                load,
    output logic                sample,
    output logic [CHANNELS-1:0] read,
    output logic                gain_sel,
    output logic                adc_sample,
    output logic [1:0]          adc_channel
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
    logic        short_frame;
    logic        have_frame, have_frame_next;
    logic        stop;
    logic        frame_start;

    logic [15:0] nint_clipped;
    assign nint_clipped = (nint < NINT_MIN) ? NINT_MIN : nint;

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

    logic autozero_rise, clamp_rise, load_rise, reset_rise;
    logic autozero_fall, clamp_fall, load_fall, reset_fall;
    logic sample_rise, adc_rise, gain_rise;
    logic [CHANNELS-1:0] read_rise, read_fall;
    logic [1:0]          channel_fall;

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
            load_rise     <= (mode_next != INTEGRATE) || gain_latched || short_frame || early_count_next;
            reset_rise    <= (mode_next == RESET_PHASE) && cycle_next >= 5'd16;
            for (int k = 0; k < CHANNELS; k++)
                read_rise[k] <= reading_next && cycle_next == 5'(2 * k + 1);
            adc_rise      <= reading_next && cycle_next[0] && cycle_next < SAMPLE_CYCLE;
            sample_rise   <= (mode_next == INTEGRATE) || (mode_next == RESET_PHASE && cycle_next >= SAMPLE_CYCLE);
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
        end else begin
            autozero_fall <= in_park || (in_reset && cycle < 5'd16);
            clamp_fall    <= in_park || (in_reset && cycle < 5'd17);
            load_fall     <= !in_integrate || gain_latched || short_frame || early_count;
            reset_fall    <= in_reset && cycle >= 5'd16;
            for (int k = 0; k < CHANNELS; k++) begin
                if (READ_HELD[k])
                    read_fall[k] <= !(reading && cycle < 5'(2 * k + 1));
                else
                    read_fall[k] <= reading && cycle == 5'(2 * k + 1);
            end
            // Leg k reads at cycles 1 + 2k and 2 + 2k, so after the first
            // sample cycle / 2 names the channel of the next read.
            channel_fall  <= (reading && cycle >= 5'd2 && cycle < LAST_READ_CYCLE) ? cycle[2:1] : 2'd0;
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
    assign adc_channel = channel_fall;

endmodule
