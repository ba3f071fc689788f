// -----------------------------------------------------------------------------
// sequencer_tb.sv
// Self-checking testbench of the frame sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    // -------------------------------------------------------------------------
    // Bench settings
    // -------------------------------------------------------------------------

    localparam time     HALF_PERIOD   = 50ns;
    localparam time     CHECK_DELAY   = 20ns;
    localparam time     POLL_DELAY    = 25ns;
    localparam time     DRIVE_DELAY   = 30ns;
    localparam time     TIME_LIMIT    = 20ms;
    localparam int      MAX_LISTED    = 500;
    localparam int      RANDOM_FRAMES = 60;
    localparam logic [31:0] SEED      = 32'h5EC0_1D15;

    // The table does not fix the edge at which a frame starts from park. The
    // checker takes cycle 0 from sample rising at cycle 3 and accepts a start
    // up to two rising edges after the one at which RUN is first seen high.
    localparam int      START_LATENCY = 2;
    localparam int      WAIT_LIMIT    = 6 + 2 * START_LATENCY;

    localparam int      MIN_CHECKS    = 1_100_000;

    // Frame timing, in half cycles from cycle 0
    localparam int      POS_AUTOZERO_ON  = 1;
    localparam int      POS_READ_ON      = 2;
    localparam int      POS_ADC_OFF      = 4;
    localparam int      POS_READ_OFF     = 5;
    localparam int      POS_SAMPLE_ON    = 6;
    localparam int      POS_AUTOZERO_OFF = 32;
    localparam int      POS_RESET_ON     = 33;
    localparam int      POS_CLAMP_OFF    = 34;
    localparam int      POS_INTEGRATE    = 40;
    localparam int      POS_LOAD_OFF     = 48;
    localparam int      NINT_MIN         = 2;
    localparam int      LOAD_MIN_NINT    = 5;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        run = 1'b0;
    logic        gain = 1'b0;
    logic [15:0] nint = 16'd10;
    logic [7:0]  outputs;
    logic [1:0]  adc_channel;

    sequencer dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .run         (run),
        .gain        (gain),
        .nint        (nint),
        .reset       (outputs[0]),
        .autozero    (outputs[1]),
        .clamp       (outputs[2]),
        .load        (outputs[3]),
        .sample      (outputs[4]),
        .read        (outputs[5]),
        .gain_sel    (outputs[6]),
        .adc_sample  (outputs[7]),
        .adc_channel (adc_channel)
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
    localparam int GAIN_SEL = 6;
    localparam int ADC      = 7;

    localparam logic [7:0] PARK_LEVELS = 8'b0000_1110;

    function automatic string output_name(int index);
        case (index)
            RESET:    return "reset";
            AUTOZERO: return "autozero";
            CLAMP:    return "clamp";
            LOAD:     return "load";
            SAMPLE:   return "sample";
            READ:     return "read";
            GAIN_SEL: return "gain_sel";
            default:  return "adc_sample";
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------

    typedef enum {HELD, PARK, WAIT, FRAME} state_t;

    state_t      state = HELD;
    logic [7:0]  expected = PARK_LEVELS;
    bit          checking = 1'b0;
    longint      edge_index = 0;
    int          pos = 0;
    int          frame_index = 0;
    int          frame_nint = NINT_MIN;
    bit          frame_gain = 1'b0;
    bit          frame_read = 1'b0;
    bit          frame_stop = 1'b0;

    // Inputs seen while waiting for a frame from park
    longint      wait_first = 0;
    bit          wait_gain [WAIT_LIMIT + 1];
    int          wait_nint [WAIT_LIMIT + 1];
    bit          wait_run  [WAIT_LIMIT + 1];
    logic        wait_gain_sel [WAIT_LIMIT + 1];

    // Results
    int          checks = 0;
    int          failures = 0;
    logic [15:0] last_count = 16'd0;

    // Coverage
    int          frames_read = 0;
    int          load_falls = 0;
    int          short_frames = 0;
    int          clipped_frames = 0;
    int          long_frames = 0;
    int          parks = 0;
    int          starts = 0;
    int          resets_checked = 0;
    int          gray_checks = 0;

    function automatic int clip_nint(logic [15:0] value);
        return (int'(value) < NINT_MIN) ? NINT_MIN : int'(value);
    endfunction

    function automatic string where_now();
        case (state)
            HELD:    return "rstn low";
            PARK:    return "park";
            WAIT:    return "waiting for frame start";
            default: return $sformatf("frame %0d cycle %0d.%0d", frame_index, pos / 2,
                                      5 * (pos % 2));
        endcase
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

    task automatic hold_reference();
        state    = HELD;
        expected = PARK_LEVELS;
    endtask

    task automatic enter_park();
        state    = PARK;
        expected = {1'b0, expected[GAIN_SEL], 6'b00_1110};
    endtask

    task automatic start_frame(bit first, bit frame_gain_in, logic [15:0] nint_in, bit run_in);
        frame_index++;
        frame_gain = frame_gain_in;
        frame_nint = clip_nint(nint_in);
        frame_stop = !run_in;
        frame_read = !first;
        if (int'(nint_in) < NINT_MIN) clipped_frames++;
        if (!frame_gain && frame_nint < LOAD_MIN_NINT) short_frames++;
        if (frame_nint == 65535) long_frames++;
        state = FRAME;
        pos   = 0;
        expected[SAMPLE]   = 1'b0;
        expected[GAIN_SEL] = frame_gain;
    endtask

    task automatic frame_events();
        case (pos)
            POS_AUTOZERO_ON: begin
                expected[AUTOZERO] = 1'b1;
                expected[CLAMP]    = 1'b1;
                expected[LOAD]     = 1'b1;
            end
            POS_READ_ON: if (frame_read) begin
                expected[READ] = 1'b1;
                expected[ADC]  = 1'b1;
                frames_read++;
            end
            POS_ADC_OFF:      expected[ADC] = 1'b0;
            POS_READ_OFF:     expected[READ] = 1'b0;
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
            POS_INTEGRATE:    expected[RESET] = 1'b0;
            POS_LOAD_OFF: if (!frame_gain && frame_nint >= LOAD_MIN_NINT) begin
                expected[LOAD] = 1'b0;
                load_falls++;
            end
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
                wait_nint[0] = int'(nint);
                wait_run[0]  = run;
            end
            WAIT: begin
                int slot = int'(edge_index - wait_first);
                wait_gain[slot] = gain;
                wait_nint[slot] = int'(nint);
                wait_run[slot]  = run;
            end
            FRAME: begin
                pos++;
                if (pos == POS_INTEGRATE + 2 * frame_nint)
                    start_frame(1'b0, gain, nint, run);
                else
                    frame_events();
            end
            default: ;
        endcase
    endtask

    // The frame from park shows first as sample rising at cycle 3. Take its
    // cycle 0 from there, and check gain_sel over the wait afterwards.
    task automatic synchronise_start();
        int  slot  = int'(edge_index - wait_first);
        int  first = slot - POS_SAMPLE_ON;
        logic held = expected[GAIN_SEL];

        start_frame(1'b1, wait_gain[first], 16'(wait_nint[first]), wait_run[first]);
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

        for (int i = 0; i < 8; i++) begin
            if (state == WAIT && i == GAIN_SEL) continue;
            check_level(output_name(i), expected[i], outputs[i]);
        end

        checks++;
        if (adc_channel !== 2'd0)
            fail($sformatf("adc_channel expected 0 seen %b (%s)", adc_channel, where_now()));

        // Reads the RTL's internal Gray counter (dut.count), the only internal
        // signal this bench looks at. Exactly one bit must change on every
        // rising edge inside integration.
        if (rising) begin
            if (state == FRAME && pos > POS_INTEGRATE && pos < POS_INTEGRATE + 2 * frame_nint) begin
                gray_checks++;
                checks++;
                if ($countones(dut.count ^ last_count) != 1)
                    fail($sformatf("count moved from %h to %h (%s)", last_count, dut.count,
                                   where_now()));
            end
            last_count = dut.count;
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
        hold_reference();
        checking = 1'b1;
        #1ns;
        resets_checked++;
        for (int i = 0; i < 8; i++)
            check_level(output_name(i), expected[i], outputs[i]);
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

    // Async reset between edges, 10 ns after a falling edge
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

    task automatic finish_bench();
        need("checks", checks, MIN_CHECKS);
        need("frames read out", frames_read, 60);
        need("load falls at cycle 24", load_falls, 20);
        need("high-gain frames with load held", short_frames, 6);
        need("frames with NINT below 2", clipped_frames, 3);
        need("frames of 65535 cycles", long_frames, 1);
        need("parks after readout", parks, 2);
        need("frame starts from park", starts, 5);
        need("rstn assertions", resets_checked, 3);
        need("Gray counter steps", gray_checks, 65534);
        $display("checks made: %0d (frames read out %0d, load falls %0d, high-gain frames with load held %0d,",
                 checks, frames_read, load_falls, short_frames);
        $display("  NINT below 2 %0d, 65535-cycle frames %0d, parks %0d, starts from park %0d, rstn %0d, Gray steps %0d)",
                 clipped_frames, long_frames, parks, starts, resets_checked, gray_checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 12);
        #(TIME_LIMIT);
        fail("time limit reached before the stimulus ended");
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
        cycles(40);

        // RUN rises from park, then falls during a reset phase
        set_frame(1'b0, 20);
        run = 1'b1;
        reset_cycle(10);
        run = 1'b0;
        cycles(80);

        // RSTN during integration, released with RUN high
        set_frame(1'b1, 8);
        run = 1'b1;
        next_frame();
        integration_cycle(4);
        set_frame(1'b0, 9);
        pulse_rst_n(3, 1'b1);

        // RSTN while read and ADC_SAMPLE are high, released with RUN low
        next_frame();
        reset_cycle(1);
        pulse_rst_n(4, 1'b0);
        cycles(6);
        set_frame(1'b0, 6);
        run = 1'b1;
        next_frame();
        next_frame();

        // Random frames with a fixed seed; RUN sometimes drops for a while
        for (int frame = 0; frame < RANDOM_FRAMES; frame++) begin
            automatic int change = 2 + 2 * next_random(POS_INTEGRATE / 2 + frame_nint - 1);
            at_position(change);
            set_frame(next_random(2) == 1, next_random(8) == 0 ? next_random(2) : next_random(40));
            if (next_random(10) == 0 && change > POS_INTEGRATE) begin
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
        finish_bench();
    end

endmodule
