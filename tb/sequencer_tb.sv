// -----------------------------------------------------------------------------
// sequencer_tb.sv
// Self-checking testbench of the frame sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb #(
    parameter int CHANNELS = 1
);

    // -------------------------------------------------------------------------
    // Bench settings
    // -------------------------------------------------------------------------

    localparam time     HALF_PERIOD   = 50ns;
    localparam time     CHECK_DELAY   = 20ns;
    localparam time     POLL_DELAY    = 25ns;
    localparam time     DRIVE_DELAY   = 30ns;
    localparam realtime SETTLE_DELAY  = 1ps;
    localparam time     CHANNEL_HOLD  = 50ns;
    localparam time     TIME_LIMIT    = 30ms;
    localparam int      MAX_LISTED    = 500;
    localparam int      RANDOM_FRAMES = 160;
    localparam logic [31:0] SEED      = 32'h0A1D_C4A7;

    // The table does not fix the edge at which a frame starts from park. The
    // checker takes cycle 0 from sample rising after the last read (cycle 3,
    // or 9 with four channels) and accepts a start up to two rising edges
    // after the one at which RUN is first seen high.
    localparam int      START_LATENCY = 2;

    // Frame timing, in half cycles from cycle 0
    localparam int      LAST_LEG         = CHANNELS - 1;
    localparam int      MIDDLE_LEG       = CHANNELS / 2;
    localparam bit      HOLD_LAST_LEG    = (CHANNELS > 1);
    localparam int      POS_AUTOZERO_ON  = 1;
    localparam int      POS_READ_ON      = 2;
    localparam int      READ_SPACING     = 4;
    localparam int      POS_READS_DONE   = POS_READ_ON + CHANNELS * READ_SPACING;
    localparam int      POS_SAMPLE_ON    = POS_READS_DONE;
    localparam int      POS_AUTOZERO_OFF = 32;
    localparam int      POS_RESET_ON     = 33;
    localparam int      POS_CLAMP_OFF    = 34;
    localparam int      POS_INTEGRATE    = 40;
    localparam int      POS_LOAD_OFF     = 48;
    localparam int      NINT_MIN         = 2;
    localparam int      LOAD_MIN_NINT    = 5;

    // CDS frames, in half cycles from cycle 0 of the reset phase
    localparam int      POS_BASE_SAMPLE_OFF = POS_INTEGRATE + 16;
    localparam int      POS_BASELINE_ON     = POS_INTEGRATE + 17;
    localparam int      POS_BASE_READ_ON    = POS_INTEGRATE + 18;
    localparam int      POS_BASE_READS_DONE = POS_BASE_READ_ON + CHANNELS * READ_SPACING;
    localparam int      POS_BASE_SAMPLE_ON  = POS_BASE_READS_DONE;
    localparam int      NINT_MIN_CDS        = 13 + 2 * CHANNELS;
    localparam int      CDS_NINT_SWEPT      = 23;

    localparam int      WAIT_LIMIT       = POS_SAMPLE_ON + 2 * START_LATENCY;

    // Coverage minimums
    localparam int      MIN_CHECKS       = (CHANNELS == 1) ? 3_000_000 : 4_200_000;
    localparam int      MIN_FRAMES_READ  = 200;
    localparam int      MIN_RESETS       = (CHANNELS == 1) ? 4 : 10;
    localparam int      MIN_CDS_FRAMES   = 100;
    localparam int      MIN_CDS_FIRST    = 8;
    localparam int      MIN_CDS_TURNS    = 25;
    localparam int      MIN_CDS_LOADS    = 40;
    localparam int      MIN_LOW_LOADS    = 40;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------

    localparam int OUTPUTS = CHANNELS + 10;

    logic               clk = 1'b0;
    logic               rst_n = 1'b1;
    logic               run = 1'b0;
    logic               gain = 1'b0;
    logic               cds = 1'b0;
    logic [15:0]        nint = 16'd10;
    logic [OUTPUTS-1:0] outputs;

    sequencer_vector #(.CHANNELS(CHANNELS)) dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .run     (run),
        .gain    (gain),
        .cds     (cds),
        .nint    (nint),
        .outputs (outputs)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // -------------------------------------------------------------------------
    // Output order
    // -------------------------------------------------------------------------

    localparam int RESET    = 0;
    localparam int AUTOZERO = 1;
    localparam int CLAMP    = 2;
    localparam int LOAD     = 3;
    localparam int SAMPLE   = 4;
    localparam int READ     = 5;
    localparam int GAIN_SEL = CHANNELS + 5;
    localparam int ADC      = CHANNELS + 6;
    localparam int CHANNEL  = CHANNELS + 7;
    localparam int BASELINE = CHANNELS + 9;

    localparam logic [CHANNELS-1:0] LEGS_HELD   = CHANNELS'(HOLD_LAST_LEG) << LAST_LEG;
    localparam logic [OUTPUTS-1:0]  PARK_LEVELS = {1'b0, 2'b00, 1'b0, 1'b0, LEGS_HELD, 5'b0_1110};

    wire [CHANNELS-1:0] read        = outputs[CHANNELS+4:5];
    wire                adc_sample  = outputs[ADC];
    wire [1:0]          adc_channel = outputs[CHANNELS+8:CHANNELS+7];
    wire                adc_baseline = outputs[BASELINE];

    function automatic string output_name(int index);
        case (index)
            RESET:       return "reset";
            AUTOZERO:    return "autozero";
            CLAMP:       return "clamp";
            LOAD:        return "load";
            SAMPLE:      return "sample";
            GAIN_SEL:    return "gain_sel";
            ADC:         return "adc_sample";
            CHANNEL:     return "adc_channel[0]";
            CHANNEL + 1: return "adc_channel[1]";
            BASELINE:    return "adc_baseline";
            default:     return $sformatf("read[%0d]", index - READ);
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------

    typedef enum {HELD, PARK, WAIT, FRAME} state_t;

    state_t             state = HELD;
    logic [OUTPUTS-1:0] expected = PARK_LEVELS;
    bit                 checking = 1'b0;
    longint             edge_index = 0;
    int                 pos = 0;
    int                 frame_index = 0;
    int                 frame_nint = NINT_MIN;
    bit                 frame_gain = 1'b0;
    bit                 frame_cds = 1'b0;
    bit                 frame_cds_before = 1'b0;
    int                 frame_nint_asked = 0;
    bit                 frame_read = 1'b0;
    bit                 frame_stop = 1'b0;

    // Inputs seen while waiting for a frame from park
    longint             wait_first = 0;
    bit                 wait_gain [WAIT_LIMIT + 1];
    bit                 wait_cds  [WAIT_LIMIT + 1];
    int                 wait_nint [WAIT_LIMIT + 1];
    bit                 wait_run  [WAIT_LIMIT + 1];
    logic               wait_gain_sel [WAIT_LIMIT + 1];

    // Results
    int                 checks = 0;
    int                 failures = 0;
    logic [15:0]        last_count = 16'd0;

    // Coverage
    int                 frames_read = 0;
    int                 leg_reads [CHANNELS];
    int                 load_falls = 0;
    int                 low_gain_load_falls = 0;
    int                 short_frames = 0;
    int                 nint_frames [6];
    int                 long_frames = 0;
    int                 parks = 0;
    int                 starts = 0;
    int                 resets_checked = 0;
    int                 resets_in_read [CHANNELS];
    int                 run_falls_in_read [CHANNELS];
    int                 held_edges = 0;
    int                 samples_checked = 0;
    int                 channel_moves = 0;
    int                 gray_checks = 0;

    // CDS coverage
    int                 cds_frames = 0;
    int                 cds_first_frames = 0;
    int                 cds_load_falls = 0;
    int                 cds_nint_frames [CDS_NINT_SWEPT];
    int                 cds_long_frames = 0;
    int                 cds_turned_on = 0;
    int                 cds_turned_off = 0;
    int                 base_reads [CHANNELS];
    int                 resets_in_base [CHANNELS];
    int                 run_falls_in_base [CHANNELS];
    int                 base_conversions = 0;
    int                 signal_conversions = 0;
    int                 baseline_moves = 0;

    function automatic int clip_nint(logic [15:0] value, bit cds_in);
        automatic int floor = cds_in ? NINT_MIN_CDS : NINT_MIN;
        return (int'(value) < floor) ? floor : int'(value);
    endfunction

    function automatic string where_now();
        case (state)
            HELD:    return "rstn low";
            PARK:    return "park";
            WAIT:    return "waiting for frame start";
            default: begin
                if (pos < POS_INTEGRATE)
                    return $sformatf("frame %0d cycle %0d.%0d", frame_index, pos / 2,
                                     5 * (pos % 2));
                return $sformatf("frame %0d count %0d.%0d", frame_index,
                                 (pos - POS_INTEGRATE) / 2, 5 * (pos % 2));
            end
        endcase
    endfunction

    // Leg being read at the current frame position, or -1
    function automatic int read_in_progress();
        if (state != FRAME || !frame_read || pos < POS_READ_ON || pos >= POS_READS_DONE)
            return -1;
        return (pos - POS_READ_ON) / READ_SPACING;
    endfunction

    function automatic bit in_base_reads();
        return state == FRAME && frame_cds && pos >= POS_BASE_READ_ON
               && pos < POS_BASE_READS_DONE;
    endfunction

    // Leg whose baseline is being read, or -1
    function automatic int base_read_in_progress();
        if (!in_base_reads())
            return -1;
        return (pos - POS_BASE_READ_ON) / READ_SPACING;
    endfunction

    task automatic fail(string message);
        failures++;
        if (failures <= MAX_LISTED)
            $display("FAIL %t  %s", $realtime, message);
        else if (failures == MAX_LISTED + 1)
            $display("FAIL more failures are counted but not listed");
    endtask

    task automatic check_level(string name, logic want, logic seen);
        checks++;
        if (seen !== want)
            fail($sformatf("%s expected %b seen %b (%s)", name, want, seen, where_now()));
    endtask

    // The report loop runs on data, so that Verilator does not unroll it
    task automatic check_outputs(logic [OUTPUTS-1:0] judged);
        logic [OUTPUTS-1:0] wrong = '0;
        for (int i = 0; i < OUTPUTS; i++)
            wrong[i] = judged[i] && outputs[i] !== expected[i];
        checks += $countones(judged);
        for (int i = 0; wrong != '0; i++) begin
            if (wrong[i])
                fail($sformatf("%s expected %b seen %b (%s)", output_name(i), expected[i],
                               outputs[i], where_now()));
            wrong[i] = 1'b0;
        end
    endtask

    task automatic set_channel(int channel);
        expected[CHANNEL]     = channel[0];
        expected[CHANNEL + 1] = channel[1];
    endtask

    task automatic hold_reference();
        state    = HELD;
        expected = PARK_LEVELS;
    endtask

    task automatic enter_park();
        logic held = expected[GAIN_SEL];
        state    = PARK;
        expected = PARK_LEVELS;
        expected[GAIN_SEL] = held;
    endtask

    task automatic start_frame(bit first, bit frame_gain_in, bit frame_cds_in,
                               logic [15:0] nint_in, bit run_in);
        frame_index++;
        frame_cds_before = first ? frame_cds_in : frame_cds;
        frame_gain = frame_gain_in;
        frame_cds  = frame_cds_in;
        frame_nint = clip_nint(nint_in, frame_cds_in);
        frame_nint_asked = int'(nint_in);
        frame_stop = !run_in;
        frame_read = !first;
        if (!frame_cds) begin
            if (int'(nint_in) < 6) nint_frames[int'(nint_in)]++;
            if (frame_nint < LOAD_MIN_NINT) short_frames++;
            if (frame_nint == 65535) long_frames++;
        end
        state = FRAME;
        pos   = 0;
        expected[SAMPLE]   = 1'b0;
        expected[GAIN_SEL] = frame_gain;
    endtask

    // Leg k closes at cycle 1 + 2k with ADC_SAMPLE, ADC_SAMPLE falls at 2 + 2k,
    // and at 2.5 + 2k the leg opens and ADC_CHANNEL moves on. With four
    // channels the last leg stays closed, and ADC_CHANNEL returns to 0 instead.
    // Baselines are read the same way from cycle 9 of the count, and
    // ADC_BASELINE falls with the last of them.
    task automatic read_events(int first_pos, bit base);
        int leg   = (pos - first_pos) / READ_SPACING;
        int phase = (pos - first_pos) % READ_SPACING;

        case (phase)
            0: begin
                expected[READ + leg] = 1'b1;
                expected[ADC]        = 1'b1;
                if (base) begin
                    base_reads[leg]++;
                end else begin
                    leg_reads[leg]++;
                    if (leg == 0) frames_read++;
                end
            end
            2: expected[ADC] = 1'b0;
            3: begin
                if (leg < LAST_LEG) begin
                    expected[READ + leg] = 1'b0;
                    set_channel(leg + 1);
                end else begin
                    if (!HOLD_LAST_LEG) expected[READ + leg] = 1'b0;
                    set_channel(0);
                    if (base) expected[BASELINE] = 1'b0;
                end
            end
            default: ;
        endcase
    endtask

    // CDS frames are counted once they integrate
    task automatic count_cds_frame();
        if (frame_cds && !frame_cds_before) cds_turned_on++;
        if (!frame_cds && frame_cds_before) cds_turned_off++;
        if (!frame_cds) return;
        cds_frames++;
        if (!frame_read) cds_first_frames++;
        if (frame_nint_asked < CDS_NINT_SWEPT) cds_nint_frames[frame_nint_asked]++;
        if (frame_nint == 65535) cds_long_frames++;
    endtask

    task automatic frame_events();
        if (frame_read && pos >= POS_READ_ON && pos < POS_READS_DONE) begin
            read_events(POS_READ_ON, 1'b0);
            return;
        end
        if (in_base_reads()) begin
            read_events(POS_BASE_READ_ON, 1'b1);
            return;
        end

        case (pos)
            POS_AUTOZERO_ON: begin
                expected[AUTOZERO] = 1'b1;
                expected[CLAMP]    = 1'b1;
                expected[LOAD]     = 1'b1;
                if (frame_read && HOLD_LAST_LEG) expected[READ + LAST_LEG] = 1'b0;
            end
            POS_SAMPLE_ON: begin
                if (frame_stop) begin
                    enter_park();
                    parks++;
                end else begin
                    expected[SAMPLE] = 1'b1;
                end
            end
            POS_AUTOZERO_OFF: expected[AUTOZERO] = 1'b0;
            POS_RESET_ON:     expected[RESET] = 1'b1;
            POS_CLAMP_OFF:    expected[CLAMP] = 1'b0;
            POS_INTEGRATE: begin
                expected[RESET] = 1'b0;
                count_cds_frame();
            end
            POS_LOAD_OFF: if (frame_nint >= LOAD_MIN_NINT) begin
                expected[LOAD] = 1'b0;
                if (frame_gain) low_gain_load_falls++;
                if (frame_cds) cds_load_falls++;
                else load_falls++;
            end

            // With four channels leg 3 opens for the baseline reads
            POS_BASE_SAMPLE_OFF: if (frame_cds) expected[SAMPLE] = 1'b0;
            POS_BASELINE_ON: if (frame_cds) begin
                expected[BASELINE] = 1'b1;
                if (HOLD_LAST_LEG) expected[READ + LAST_LEG] = 1'b0;
            end
            POS_BASE_SAMPLE_ON: if (frame_cds) expected[SAMPLE] = 1'b1;
            default: ;
        endcase
    endtask

    // Advance the reference at one clock edge
    task automatic reference_edge(bit rising);
        if (!rst_n) begin
            hold_reference();
            return;
        end
        if (state == HELD) state = PARK;

        case (state)
            PARK: if (rising && run) begin
                state      = WAIT;
                wait_first = edge_index;
                wait_gain[0] = gain;
                wait_cds[0]  = cds;
                wait_nint[0] = int'(nint);
                wait_run[0]  = run;
            end
            WAIT: begin
                int slot = int'(edge_index - wait_first);
                wait_gain[slot] = gain;
                wait_cds[slot]  = cds;
                wait_nint[slot] = int'(nint);
                wait_run[slot]  = run;
            end
            FRAME: begin
                pos++;
                if (pos == POS_INTEGRATE + 2 * frame_nint)
                    start_frame(1'b0, gain, cds, nint, run);
                else
                    frame_events();
            end
            default: ;
        endcase
    endtask

    // The frame from park shows first as sample rising after the reads. Take
    // its cycle 0 from there, and check gain_sel over the wait afterwards.
    task automatic synchronise_start();
        int  slot  = int'(edge_index - wait_first);
        int  first = slot - POS_SAMPLE_ON;
        logic held = expected[GAIN_SEL];

        start_frame(1'b1, wait_gain[first], wait_cds[first], 16'(wait_nint[first]),
                    wait_run[first]);
        pos = POS_SAMPLE_ON;
        expected[SAMPLE] = 1'b1;
        starts++;

        for (int i = 0; i < slot; i++)
            check_level("gain_sel", (i < first) ? held : frame_gain, wait_gain_sel[i]);
    endtask

    // Compare every output after one clock edge
    task automatic check_edge(bit rising);
        if (state == WAIT) begin
            int slot = int'(edge_index - wait_first);
            wait_gain_sel[slot] = outputs[GAIN_SEL];
            if (rising && slot >= POS_SAMPLE_ON && outputs[SAMPLE] === 1'b1) begin
                synchronise_start();
            end else if (slot >= WAIT_LIMIT) begin
                fail($sformatf("no frame start within %0d cycles after run was seen high",
                               START_LATENCY));
                enter_park();
            end
        end

        if (state == WAIT)
            check_outputs(~(OUTPUTS'(1) << GAIN_SEL));
        else
            check_outputs('1);

        if (CHANNELS > 1) begin
            checks++;
            if ($countones(read) > 1)
                fail($sformatf("legs %b closed together (%s)", read, where_now()));
        end
        if (state != FRAME) held_edges++;

        // Reads the RTL's internal Gray counter (dut.core.count), the only
        // internal signal this bench looks at. Exactly one bit must change on
        // every rising edge inside integration.
        if (rising) begin
            if (state == FRAME && pos > POS_INTEGRATE && pos < POS_INTEGRATE + 2 * frame_nint) begin
                gray_checks++;
                checks++;
                if ($countones(dut.core.count ^ last_count) != 1)
                    fail($sformatf("count moved from %h to %h (%s)", last_count, dut.core.count,
                                   where_now()));
            end
            last_count = dut.core.count;
        end
    endtask

    always @(posedge clk or negedge clk) begin
        automatic bit rising = clk;
        edge_index++;
        reference_edge(rising);
        #(CHECK_DELAY);
        if (checking) check_edge(rising);
    end

    always @(negedge rst_n) begin
        automatic int leg = read_in_progress();
        automatic int base_leg = base_read_in_progress();
        if (leg >= 0) resets_in_read[leg]++;
        if (base_leg >= 0) resets_in_base[base_leg]++;
        hold_reference();
        checking = 1'b1;
        #1ns;
        resets_checked++;
        check_outputs('1);
    end

    always @(negedge run) begin
        automatic int leg = read_in_progress();
        automatic int base_leg = base_read_in_progress();
        if (leg >= 0) run_falls_in_read[leg]++;
        if (base_leg >= 0) run_falls_in_base[base_leg]++;
    end

    // -------------------------------------------------------------------------
    // ADC_CHANNEL and ADC_BASELINE window
    // -------------------------------------------------------------------------

    // Each monitor looks again 1 ps after its event, so that an output moving
    // at the same edge has settled. Moves caused by RSTN are not judged.

    realtime channel_moved = 0;
    realtime baseline_moved = 0;
    realtime adc_fell = -1ms;

    always @(adc_channel) begin
        automatic realtime moved = $realtime;
        channel_moved = moved;
        #(SETTLE_DELAY);
        if (checking && rst_n) begin
            channel_moves++;
            checks++;
            if (adc_sample === 1'b1 || moved < adc_fell + CHANNEL_HOLD)
                fail($sformatf("adc_channel moved to %0d within %0t of an adc_sample pulse (%s)",
                               adc_channel, CHANNEL_HOLD, where_now()));
        end
    end

    always @(adc_baseline) begin
        automatic realtime moved = $realtime;
        baseline_moved = moved;
        #(SETTLE_DELAY);
        if (checking && rst_n) begin
            baseline_moves++;
            checks++;
            if (adc_sample === 1'b1 || moved < adc_fell + CHANNEL_HOLD)
                fail($sformatf("adc_baseline moved to %b within %0t of an adc_sample pulse (%s)",
                               adc_baseline, CHANNEL_HOLD, where_now()));
        end
    end

    always @(posedge adc_sample) begin
        automatic realtime rose = $realtime;
        #(SETTLE_DELAY);
        if (checking && rst_n) begin
            checks += 2;
            if (rose - channel_moved < CHANNEL_HOLD)
                fail($sformatf("adc_channel moved %0t before adc_sample rose (%s)",
                               rose - channel_moved, where_now()));
            if (rose - baseline_moved < CHANNEL_HOLD)
                fail($sformatf("adc_baseline moved %0t before adc_sample rose (%s)",
                               rose - baseline_moved, where_now()));
        end
    end

    // The ADC samples on the falling edge, when only the named leg may be
    // closed. ADC_BASELINE must name the conversion the frame position implies.
    always @(negedge adc_sample) begin
        adc_fell = $realtime;
        #(SETTLE_DELAY);
        if (checking && rst_n) begin
            automatic bit base = in_base_reads();
            samples_checked++;
            if (base) base_conversions++;
            else signal_conversions++;
            checks += 2;
            if (read !== CHANNELS'(1) << adc_channel)
                fail($sformatf("adc_sample fell with adc_channel %0d and legs %b (%s)",
                               adc_channel, read, where_now()));
            if (adc_baseline !== base)
                fail($sformatf("adc_sample fell with adc_baseline %b in a %s conversion (%s)",
                               adc_baseline, base ? "baseline" : "signal", where_now()));
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------

    logic [31:0] random_state = SEED;

    function automatic int next_random(int limit);
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return int'(random_state % 32'(limit));
    endfunction

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
        #(DRIVE_DELAY);
    endtask

    // Wait for the next rising edge at a frame position, then for the drive time
    task automatic at_position(int target, int limit = 70000);
        for (int i = 0; i < limit; i++) begin
            @(posedge clk);
            #(POLL_DELAY);
            if (state == FRAME && pos == target) begin
                #(DRIVE_DELAY - POLL_DELAY);
                return;
            end
        end
        fail($sformatf("stimulus did not reach frame position %0d", target));
    endtask

    task automatic reset_cycle(int target);
        at_position(2 * target);
    endtask

    task automatic integration_cycle(int target);
        at_position(POS_INTEGRATE + 2 * target);
    endtask

    task automatic next_frame();
        at_position(0);
    endtask

    task automatic set_frame(bit frame_gain_in, int nint_in);
        gain = frame_gain_in;
        nint = 16'(nint_in);
    endtask

    task automatic until_park(int limit = 200);
        for (int i = 0; i < limit; i++) begin
            @(posedge clk);
            #(POLL_DELAY);
            if (state == PARK) begin
                #(DRIVE_DELAY - POLL_DELAY);
                return;
            end
        end
        fail("stimulus did not see the channel park");
    endtask

    // Async reset between edges, 10 ns after a falling edge
    task automatic pulse_rst_n(int low_cycles, bit run_after);
        @(negedge clk);
        #10ns;
        rst_n = 1'b0;
        cycles(low_cycles);
        run   = run_after;
        rst_n = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Results
    // -------------------------------------------------------------------------

    task automatic need(string name, int seen, int least);
        if (seen < least)
            fail($sformatf("too little checked, %s %0d below %0d", name, seen, least));
    endtask

    function automatic string per_leg(int values [CHANNELS]);
        string text = "";
        for (int leg = 0; leg < CHANNELS; leg++)
            text = {text, $sformatf(" %0d", values[leg])};
        return text;
    endfunction

    function automatic string nint_sweep();
        string text = "";
        for (int value = 0; value < CDS_NINT_SWEPT; value++)
            text = {text, $sformatf(" %0d", cds_nint_frames[value])};
        return text;
    endfunction

    task automatic finish_bench();
        need("checks", checks, MIN_CHECKS);
        need("frames read out", frames_read, MIN_FRAMES_READ);
        for (int leg = 0; leg < CHANNELS; leg++) begin
            need($sformatf("reads of leg %0d", leg), leg_reads[leg], MIN_FRAMES_READ);
            need($sformatf("rstn falls during read %0d", leg), resets_in_read[leg], 1);
            need($sformatf("run falls during read %0d", leg), run_falls_in_read[leg], 1);
        end
        for (int value = 0; value < 6; value++)
            need($sformatf("frames with NINT %0d", value), nint_frames[value], 1);
        need("frames with NINT below 2", nint_frames[0] + nint_frames[1], 3);
        need("adc_sample falls checked", samples_checked, MIN_FRAMES_READ * CHANNELS);
        if (CHANNELS > 1)
            need("adc_channel moves", channel_moves, MIN_FRAMES_READ * CHANNELS);
        need("edges checked in park or rstn", held_edges, 700);
        need("load falls at cycle 24", load_falls, 30);
        need("frames with load held", short_frames, 12);
        need("load falls in low-gain frames", low_gain_load_falls, MIN_LOW_LOADS);
        need("frames of 65535 cycles", long_frames, 1);
        need("parks after readout", parks, 15);
        need("frame starts from park", starts, 20);
        need("rstn assertions", resets_checked, MIN_RESETS);
        need("Gray counter steps", gray_checks, 2 * 65534);
        need("CDS frames", cds_frames, MIN_CDS_FRAMES);
        need("CDS frames started from park or rstn", cds_first_frames, MIN_CDS_FIRST);
        need("frames turning CDS on", cds_turned_on, MIN_CDS_TURNS);
        need("frames turning CDS off", cds_turned_off, MIN_CDS_TURNS);
        need("load falls in CDS frames", cds_load_falls, MIN_CDS_LOADS);
        for (int value = 0; value < CDS_NINT_SWEPT; value++)
            need($sformatf("CDS frames with NINT %0d", value), cds_nint_frames[value], 1);
        need("CDS frames of 65535 cycles", cds_long_frames, 1);
        for (int leg = 0; leg < CHANNELS; leg++) begin
            need($sformatf("baseline reads of leg %0d", leg), base_reads[leg], MIN_CDS_FRAMES);
            need($sformatf("rstn falls during baseline read %0d", leg), resets_in_base[leg], 1);
            need($sformatf("run falls during baseline read %0d", leg), run_falls_in_base[leg], 1);
        end
        need("baseline conversions", base_conversions, MIN_CDS_FRAMES * CHANNELS);
        need("signal conversions", signal_conversions, MIN_FRAMES_READ * CHANNELS);
        need("adc_baseline moves", baseline_moves, 2 * MIN_CDS_FRAMES);
        $display("checks made: %0d (frames read out %0d, reads by leg%s, adc_sample falls %0d,",
                 checks, frames_read, per_leg(leg_reads), samples_checked);
        $display("  adc_channel moves %0d, park and rstn edges %0d, load falls %0d (low gain %0d), frames with load held %0d,",
                 channel_moves, held_edges, load_falls + cds_load_falls, low_gain_load_falls, short_frames);
        $display("  NINT 0 to 5 %0d %0d %0d %0d %0d %0d, 65535-cycle frames %0d, parks %0d, starts from park %0d,",
                 nint_frames[0], nint_frames[1], nint_frames[2], nint_frames[3], nint_frames[4],
                 nint_frames[5], long_frames, parks, starts);
        $display("  rstn %0d, rstn in reads%s, run falls in reads%s, Gray steps %0d,",
                 resets_checked, per_leg(resets_in_read), per_leg(run_falls_in_read), gray_checks);
        $display("  CDS frames %0d, from park or rstn %0d, turned on %0d, off %0d, load falls %0d, baseline reads by leg%s,",
                 cds_frames, cds_first_frames, cds_turned_on, cds_turned_off, cds_load_falls,
                 per_leg(base_reads));
        $display("  CDS NINT 0 to 22%s, 65535-cycle CDS frames %0d,",
                 nint_sweep(), cds_long_frames);
        $display("  baseline and signal conversions %0d %0d, adc_baseline moves %0d,",
                 base_conversions, signal_conversions, baseline_moves);
        $display("  rstn in baseline reads%s, run falls in baseline reads%s)",
                 per_leg(resets_in_base), per_leg(run_falls_in_base));
        $display("failures = %0d", failures);
        $finish;
    endtask

    event stimulus_done;

    initial begin
        $timeformat(-9, 1, " ns", 12);
        #(TIME_LIMIT);
        fail("time limit reached before the stimulus ended");
        -> stimulus_done;
    end

    initial begin
        @(stimulus_done);
        finish_bench();
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    initial begin
        // Reset with RUN low, then park
        #10ns;
        rst_n = 1'b0;
        cycles(5);
        rst_n = 1'b1;
        cycles(8);

        // First frames; each frame's GAIN and NINT change inside the one before
        set_frame(1'b0, 10);
        run = 1'b1;
        integration_cycle(5);
        set_frame(1'b1, 10);
        next_frame();
        reset_cycle(10);
        set_frame(1'b0, 100);
        next_frame();
        integration_cycle(50);
        set_frame(1'b1, 0);
        next_frame();
        reset_cycle(5);
        set_frame(1'b0, 1);
        next_frame();
        reset_cycle(18);
        set_frame(1'b0, 2);
        next_frame();
        integration_cycle(1);
        set_frame(1'b0, 3);
        next_frame();
        reset_cycle(1);
        set_frame(1'b0, 4);
        next_frame();
        integration_cycle(2);
        set_frame(1'b0, 5);
        next_frame();
        integration_cycle(4);
        set_frame(1'b1, 6);
        next_frame();
        integration_cycle(3);
        set_frame(1'b0, 65535);
        next_frame();
        integration_cycle(30000);
        set_frame(1'b1, 7);
        next_frame();

        // RUN falls during integration; GAIN changes with it
        integration_cycle(3);
        run = 1'b0;
        set_frame(1'b0, 12);
        cycles(60);

        // RUN rises from park, then falls during a reset phase with no reads
        set_frame(1'b0, 20);
        run = 1'b1;
        reset_cycle(10);
        run = 1'b0;
        cycles(80);

        // RUN falls during each read; the frame after is read out, then parks
        run = 1'b1;
        for (int leg = 0; leg < CHANNELS; leg++) begin
            set_frame(leg[0], 3 + 4 * leg);
            next_frame();
            reset_cycle(1 + 2 * leg);
            run = 1'b0;
            until_park();
            cycles(2 + leg);
            run = 1'b1;
        end

        // RUN falls during a read and rises again before the next frame
        next_frame();
        next_frame();
        reset_cycle(1 + 2 * MIDDLE_LEG);
        run = 1'b0;
        integration_cycle(2);
        run = 1'b1;
        next_frame();

        // RSTN during each read, released with RUN high and low in turn
        set_frame(1'b0, 8);
        next_frame();
        for (int leg = 0; leg < CHANNELS; leg++) begin
            next_frame();
            reset_cycle(1 + 2 * leg);
            pulse_rst_n(3 + leg, leg[0]);
            if (!leg[0]) begin
                cycles(6);
                run = 1'b1;
            end
            next_frame();
        end

        // RSTN during a high-gain integration, released with RUN high
        set_frame(1'b1, 8);
        next_frame();
        integration_cycle(4);
        set_frame(1'b0, 9);
        pulse_rst_n(3, 1'b1);
        next_frame();
        next_frame();

        // CDS changes inside a frame, during integration, a baseline read,
        // a signal read and a reset phase, and takes effect in the next frame
        integration_cycle(3);
        cds = 1'b1;
        set_frame(1'b0, 30);
        next_frame();
        integration_cycle(9);
        cds = 1'b0;
        set_frame(1'b1, 20);
        next_frame();
        reset_cycle(1);
        cds = 1'b1;
        set_frame(1'b1, 16);
        next_frame();
        reset_cycle(12);
        cds = 1'b0;
        set_frame(1'b0, 12);
        next_frame();
        integration_cycle(2);
        cds = 1'b1;
        set_frame(1'b0, 40);
        next_frame();

        // NINT 0 to 22 and 65535 in CDS frames, in both gains
        for (int value = 0; value < CDS_NINT_SWEPT; value++) begin
            set_frame(value[0], value);
            next_frame();
        end
        set_frame(1'b0, 65535);
        next_frame();
        integration_cycle(40000);
        set_frame(1'b0, 24);
        next_frame();

        // RUN falls during each baseline read; the frame's signal is read, then
        // the channel parks, and the frame from park reads its baselines
        for (int leg = 0; leg < CHANNELS; leg++) begin
            set_frame(leg[0], 25 + leg);
            next_frame();
            integration_cycle(9 + 2 * leg);
            run = 1'b0;
            until_park();
            cycles(2 + leg);
            run = 1'b1;
        end

        // RSTN during each baseline read, released with RUN high and low in turn
        for (int leg = 0; leg < CHANNELS; leg++) begin
            set_frame(!leg[0], 30);
            next_frame();
            integration_cycle(9 + 2 * leg);
            pulse_rst_n(3 + leg, leg[0]);
            if (!leg[0]) begin
                cycles(6);
                run = 1'b1;
            end
            next_frame();
        end

        // Random frames with a fixed seed, mixing modes and gains; RUN
        // sometimes drops for a while
        for (int frame = 0; frame < RANDOM_FRAMES; frame++) begin
            automatic int change = 2 + 2 * next_random(POS_INTEGRATE / 2 + frame_nint - 1);
            at_position(change);
            cds = next_random(2) == 1;
            set_frame(next_random(2) == 1, next_random(8) == 0 ? next_random(6) : next_random(40));
            if (next_random(10) == 0) begin
                run = 1'b0;
                until_park();
                cycles(1 + next_random(20));
                run = 1'b1;
            end else begin
                next_frame();
            end
        end

        next_frame();
        next_frame();
        cycles(4);
        -> stimulus_done;
    end

endmodule
