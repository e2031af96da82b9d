`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD_NS = 100.0;
    localparam real SLOPE_MV_PER_NS = 0.01;
    localparam real TOP_MV = 1800.0;
    localparam real TOLERANCE_MV = 1.0;
    localparam int  NO_TRIP = 4095;
    localparam int  READ_CLOCKS = 4200;
    localparam int  MAX_EVENTS = 32;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pgt = 1'b0;
    wire  tdo;
    wire  done;

    sequencer dut (
        .clk  (clk),
        .rst_n(rst_n),
        .pgt  (pgt),
        .tdo  (tdo),
        .done (done)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // clock edges since the last release
    int edges;

    always @(posedge clk)
        if (rst_n)
            edges = edges + 1;

    // case settings
    string case_name;
    real   rise_mv;
    real   hyst_mv;
    real   delay_ns;
    real   offset_ns;
    real   hold_ns;
    real   phase_ns;
    real   high_until_ns;
    real   reset_at_ns;
    real   rise_bounce_ns [4];
    real   fall_bounce_ns [4];
    int    rise_bounces;
    int    fall_bounces;
    real   glitch_at_ns [4];
    real   glitch_ns [4];
    int    glitches;
    bit    on_edge;

    // pgt events relative to release
    real event_ns [MAX_EVENTS];
    bit  event_level [MAX_EVENTS];
    int  events;

    // model trips, VSTORE at the PG edges, and the reading windows they give
    bit  rise_expected;
    bit  fall_expected;
    string model_text;
    real rise_low_mv;
    real rise_high_mv;
    real fall_low_mv;
    real fall_high_mv;
    real rise_first_ns;
    real rise_last_ns;
    real fall_first_ns;
    real fall_last_ns;

    // results
    int  failures = 0;
    int  cases = 0;
    int  coincident;
    real error_min_mv = 0.0;
    real error_max_mv = 0.0;
    int  clean_trips = 0;
    int  seed = 20260;

    task automatic defaults(input string name);
        case_name = name;
        rise_mv = 1200.0;
        hyst_mv = 170.0;
        delay_ns = 20.0;
        offset_ns = 0.0;
        hold_ns = 0.0;
        phase_ns = 1.0 + ($unsigned($random(seed)) % 98000) / 1000.0;
        high_until_ns = 0.0;
        reset_at_ns = 0.0;
        rise_bounces = 0;
        fall_bounces = 0;
        glitches = 0;
        on_edge = 1'b0;
    endtask

    task automatic add_event(input real at_ns, input bit level);
        if (events == MAX_EVENTS)
            $fatal(1, "%s: more than %0d pgt events", case_name, MAX_EVENTS);
        event_ns[events] = at_ns;
        event_level[events] = level;
        events = events + 1;
    endtask

    task automatic add_rise_bounces(input real first_ns, input real second_ns, input real third_ns, input real fourth_ns);
        rise_bounce_ns[rise_bounces] = first_ns;
        rise_bounce_ns[rise_bounces + 1] = second_ns;
        rise_bounce_ns[rise_bounces + 2] = third_ns;
        rise_bounce_ns[rise_bounces + 3] = fourth_ns;
        rise_bounces = rise_bounces + 4;
    endtask

    task automatic add_fall_bounces(input real first_ns, input real second_ns, input real third_ns, input real fourth_ns);
        fall_bounce_ns[fall_bounces] = first_ns;
        fall_bounce_ns[fall_bounces + 1] = second_ns;
        fall_bounce_ns[fall_bounces + 2] = third_ns;
        fall_bounce_ns[fall_bounces + 3] = fourth_ns;
        fall_bounces = fall_bounces + 4;
    endtask

    task automatic add_glitch(input real at_ns, input real width_ns);
        glitch_at_ns[glitches] = at_ns;
        glitch_ns[glitches] = width_ns;
        glitches = glitches + 1;
    endtask

    // ramp voltage in mV at a time after release
    function automatic real ramp_mv(input real at_ns);
        real since;
        since = at_ns - offset_ns;
        if (since <= 0.0)
            return 0.0;
        if (since <= TOP_MV / SLOPE_MV_PER_NS)
            return since * SLOPE_MV_PER_NS;
        since = since - TOP_MV / SLOPE_MV_PER_NS - hold_ns;
        if (since <= 0.0)
            return TOP_MV;
        return (TOP_MV - since * SLOPE_MV_PER_NS > 0.0) ? TOP_MV - since * SLOPE_MV_PER_NS : 0.0;
    endfunction

    // pgt level without glitches, away from the bounces
    function automatic bit pgt_level(input real at_ns);
        if (at_ns < high_until_ns)
            return 1'b1;
        if (rise_expected && at_ns >= rise_first_ns && (!fall_expected || at_ns < fall_first_ns))
            return 1'b1;
        return 1'b0;
    endfunction

    // first time in a monotonic stretch of the ramp at which it passes level_mv
    function automatic real crossing_ns(input real level_mv, input bit rising, input real from_ns, input real to_ns);
        real low;
        real high;
        real middle;
        low = from_ns;
        high = to_ns;
        repeat (60) begin
            middle = (low + high) / 2.0;
            if ((ramp_mv(middle) >= level_mv) == rising)
                high = middle;
            else
                low = middle;
        end
        return high;
    endfunction

    // Detector: PG rises where the ramp passes rise_mv and falls where it passes rise_mv - hyst_mv
    // on the way down, and pgt follows after delay_ns. Bounces and glitches are added on top.
    task automatic build_events();
        real top_ns;
        real at_ns;
        real rise_trip_mv;
        bit  rises;
        bit  falls;
        bit  level;
        real swap_ns;
        bit  swap_level;

        events = 0;
        top_ns = TOP_MV / SLOPE_MV_PER_NS;
        rises = rise_mv < TOP_MV;
        falls = rises && rise_mv - hyst_mv > 0.0;
        model_text = "no trip";

        if (high_until_ns > 0.0)
            add_event(high_until_ns, 1'b0);

        rise_expected = 1'b0;
        fall_expected = 1'b0;
        if (rises) begin
            at_ns = crossing_ns(rise_mv, 1'b1, offset_ns, offset_ns + top_ns);
            rise_trip_mv = ramp_mv(at_ns);
            model_text = $sformatf("rise %0.1f mV, no fall", rise_trip_mv);
            at_ns = at_ns + delay_ns;
            rise_first_ns = at_ns;
            add_event(at_ns, 1'b1);
            for (int i = 0; i < rise_bounces; i++) begin
                at_ns = at_ns + rise_bounce_ns[i];
                add_event(at_ns, i % 2);
            end
            rise_last_ns = at_ns;
            rise_expected = 1'b1;
        end

        if (falls) begin
            at_ns = crossing_ns(rise_mv - hyst_mv, 1'b0, offset_ns + top_ns + hold_ns, offset_ns + 2.0 * top_ns + hold_ns);
            model_text = $sformatf("rise %0.1f mV, fall %0.1f mV", rise_trip_mv, ramp_mv(at_ns));
            at_ns = at_ns + delay_ns;
            fall_first_ns = at_ns;
            add_event(at_ns, 1'b0);
            for (int i = 0; i < fall_bounces; i++) begin
                at_ns = at_ns + fall_bounce_ns[i];
                add_event(at_ns, !(i % 2));
            end
            fall_last_ns = at_ns;
            fall_expected = 1'b1;
        end

        for (int i = 0; i < glitches; i++) begin
            level = pgt_level(glitch_at_ns[i]);
            add_event(glitch_at_ns[i], !level);
            add_event(glitch_at_ns[i] + glitch_ns[i], level);
        end

        for (int i = 1; i < events; i++)
            for (int j = i; j > 0 && event_ns[j] < event_ns[j - 1]; j--) begin
                swap_ns = event_ns[j];
                swap_level = event_level[j];
                event_ns[j] = event_ns[j - 1];
                event_level[j] = event_level[j - 1];
                event_ns[j - 1] = swap_ns;
                event_level[j - 1] = swap_level;
            end

        // A pgt edge read after the count has saturated is no trip. The last ten counts are
        // left out because the edge there may or may not be captured.
        if (rise_expected && rise_last_ns > (NO_TRIP - 10) * PERIOD_NS)
            rise_expected = 1'b0;
        if (fall_expected && fall_last_ns > (NO_TRIP - 10) * PERIOD_NS)
            fall_expected = 1'b0;

        // the tester reads time since release as ramp voltage
        rise_low_mv = rise_first_ns * SLOPE_MV_PER_NS - TOLERANCE_MV;
        rise_high_mv = rise_last_ns * SLOPE_MV_PER_NS + TOLERANCE_MV;
        fall_low_mv = 2.0 * TOP_MV - fall_last_ns * SLOPE_MV_PER_NS - TOLERANCE_MV;
        fall_high_mv = 2.0 * TOP_MV - fall_first_ns * SLOPE_MV_PER_NS + TOLERANCE_MV;
    endtask

    // release phase that puts a clock edge on the first pgt edge
    task automatic align_release_to(input real edge_ns);
        real remainder;
        remainder = edge_ns - PERIOD_NS * $floor(edge_ns / PERIOD_NS);
        phase_ns = PERIOD_NS - remainder;
        if (phase_ns >= PERIOD_NS)
            $fatal(1, "%s: pgt edge falls on the release itself", case_name);
    endtask

    task automatic start_run(output real released_ns);
        rst_n = 1'b0;
        pgt = high_until_ns > 0.0;
        repeat (5) @(posedge clk);
        #(phase_ns);
        edges = 0;
        rst_n = 1'b1;
        released_ns = $realtime;
    endtask

    task automatic drive_pgt(input real released_ns, input real stop_ns);
        real since_edge_ns;
        for (int i = 0; i < events && event_ns[i] < stop_ns; i++) begin
            if (released_ns + event_ns[i] > $realtime)
                #(released_ns + event_ns[i] - $realtime);
            pgt = event_level[i];
            since_edge_ns = $realtime - released_ns + phase_ns;
            since_edge_ns = since_edge_ns - PERIOD_NS * $floor(since_edge_ns / PERIOD_NS + 0.5);
            if (since_edge_ns < 0.0005 && since_edge_ns > -0.0005)
                coincident = coincident + 1;
        end
    endtask

    // Tester: wait for done, then strobe tdo on the falling clock edges, MSB first.
    task automatic read_tdo(output bit ok, output int rise_count, output int fall_count, output int done_edge);
        logic [23:0] word;
        int clocks;

        ok = 1'b0;
        rise_count = -1;
        fall_count = -1;
        done_edge = -1;
        clocks = 0;
        while (done !== 1'b1 && clocks < READ_CLOCKS) begin
            @(negedge clk);
            clocks = clocks + 1;
        end

        // done must stay high through the 24 bits
        if (done === 1'b1) begin
            done_edge = edges;
            ok = 1'b1;
            for (int bit_index = 23; bit_index >= 0; bit_index--) begin
                ok = ok && done === 1'b1;
                word[bit_index] = tdo;
                @(negedge clk);
            end
            ok = ok && !$isunknown(word);
        end
        if (ok) begin
            rise_count = word[23:12];
            fall_count = word[11:0];
        end
    endtask

    function automatic real decode_rise(input int count);
        return count - 3.0;
    endfunction

    function automatic real decode_fall(input int count);
        return 3603.0 - count;
    endfunction

    task automatic judge(input bit expected, input int count, input real low_mv, input real high_mv,
                         input real reading_mv, output bit good, output string text);
        if (!expected) begin
            good = count == NO_TRIP;
            text = $sformatf("count %0d, expected %0d (no trip)", count, NO_TRIP);
        end else begin
            good = count != NO_TRIP && reading_mv >= low_mv && reading_mv <= high_mv;
            if (count == NO_TRIP)
                text = $sformatf("no trip, expected %0.1f to %0.1f", low_mv, high_mv);
            else
                text = $sformatf("%0.0f mV, expected %0.1f to %0.1f", reading_mv, low_mv, high_mv);
        end
    endtask

    task automatic record_error(input real reading_mv, input real low_mv, input real high_mv);
        real error_mv;
        error_mv = reading_mv - (low_mv + high_mv) / 2.0;
        if (clean_trips == 0 || error_mv < error_min_mv)
            error_min_mv = error_mv;
        if (clean_trips == 0 || error_mv > error_max_mv)
            error_max_mv = error_mv;
        clean_trips = clean_trips + 1;
    endtask

    task automatic run_case();
        real released_ns;
        bit  read_ok;
        int  rise_count;
        int  fall_count;
        int  done_edge;
        bit  rise_good;
        bit  fall_good;
        bit  reset_good;
        bit  saturation_good;
        bit  passed;
        string rise_text;
        string fall_text;
        string notes;

        build_events();
        if (on_edge)
            align_release_to(rise_first_ns);
        coincident = 0;
        notes = "";

        // a first run cut short by reset during its shift-out, whose outputs must clear at once
        reset_good = 1'b1;
        if (reset_at_ns > 0.0) begin
            start_run(released_ns);
            drive_pgt(released_ns, reset_at_ns);
            #(released_ns + reset_at_ns - $realtime);
            reset_good = done === 1'b1;
            rst_n = 1'b0;
            #1;
            reset_good = reset_good && done === 1'b0 && tdo === 1'b0;
            pgt = 1'b0;
            repeat (20) @(posedge clk);
            if (reset_good)
                notes = $sformatf("%s, outputs cleared under reset at %0.1f us", notes, reset_at_ns / 1000.0);
            else
                notes = $sformatf("%s, done not high before or outputs not cleared under reset at %0.0f us", notes,
                                  reset_at_ns / 1000.0);
        end

        start_run(released_ns);
        fork
            drive_pgt(released_ns, 1.0e12);
            read_tdo(read_ok, rise_count, fall_count, done_edge);
        join

        judge(rise_expected, rise_count, rise_low_mv, rise_high_mv, decode_rise(rise_count), rise_good, rise_text);
        judge(fall_expected, fall_count, fall_low_mv, fall_high_mv, decode_fall(fall_count), fall_good, fall_text);

        // without a falling capture, done rises one edge after the count reaches 4095
        saturation_good = 1'b1;
        if (!fall_expected) begin
            saturation_good = done_edge == NO_TRIP + 1;
            notes = $sformatf("%s, done on edge %0d", notes, done_edge);
        end
        if (on_edge)
            notes = $sformatf("%s, %0d pgt edges on clock edges", notes, coincident);

        passed = read_ok && rise_good && fall_good && reset_good && saturation_good && (!on_edge || coincident > 0);
        if (passed && rise_bounces == 0 && rise_expected && glitches == 0)
            record_error(decode_rise(rise_count), rise_low_mv, rise_high_mv);
        if (passed && fall_bounces == 0 && fall_expected && glitches == 0)
            record_error(decode_fall(fall_count), fall_low_mv, fall_high_mv);

        cases = cases + 1;
        if (!passed)
            failures = failures + 1;
        if (!read_ok)
            $display("%-26s miss  no complete readout (done edge %0d)%s", case_name, done_edge, notes);
        else
            $display("%-26s %s  model %s, counts %0d %0d, rise %s, fall %s%s", case_name,
                     passed ? "pass" : "miss", model_text, rise_count, fall_count, rise_text, fall_text, notes);
        repeat (5) @(posedge clk);
    endtask

    initial begin
        $display("ramp 0 to 1.8 V and back at 10 V/ms, clock 100 ns, reading tolerance %0.1f mV", TOLERANCE_MV);

        defaults("nominal_1200_170");
        run_case();

        defaults("nominal_1100_120");
        rise_mv = 1100.0;
        hyst_mv = 120.0;
        run_case();

        defaults("nominal_1337_213");
        rise_mv = 1337.4;
        hyst_mv = 213.3;
        run_case();

        defaults("nominal_no_delay");
        rise_mv = 1254.6;
        hyst_mv = 166.0;
        delay_ns = 0.0;
        run_case();

        defaults("extreme_1000_80");
        rise_mv = 1000.0;
        hyst_mv = 80.0;
        run_case();

        defaults("extreme_1000_300");
        rise_mv = 1000.0;
        hyst_mv = 300.0;
        run_case();

        defaults("extreme_1500_80");
        rise_mv = 1500.0;
        hyst_mv = 80.0;
        run_case();

        defaults("extreme_1500_300");
        rise_mv = 1500.0;
        hyst_mv = 300.0;
        delay_ns = 50.0;
        run_case();

        defaults("pgt_high_at_release");
        high_until_ns = 95000.0;
        run_case();

        defaults("pulse_below_900");
        add_glitch(50000.0, 10000.0);
        run_case();

        defaults("glitch_below_900");
        add_glitch(85000.0, PERIOD_NS);
        run_case();

        defaults("glitch_after_arming");
        add_glitch(105000.0, PERIOD_NS);
        run_case();

        defaults("glitch_low_while_high");
        add_glitch(160000.0, PERIOD_NS);
        run_case();

        // bounces of 250 ns are sampled twice, so the first high pair is captured and the low pair
        // after it must not be taken for the fall
        defaults("chatter_at_rise");
        add_rise_bounces(250.0, 250.0, 120.0, 60.0);
        run_case();

        defaults("chatter_at_fall");
        add_fall_bounces(90.0, 140.0, 70.0, 260.0);
        run_case();

        defaults("chatter_at_both");
        add_rise_bounces(130.0, 70.0, 90.0, 40.0);
        add_fall_bounces(60.0, 180.0, 30.0, 50.0);
        run_case();

        defaults("no_trip");
        rise_mv = 1900.0;
        run_case();

        defaults("rise_no_fall");
        hyst_mv = 1300.0;
        run_case();

        // the fall comes after the count has saturated
        defaults("saturation_held_top");
        hold_ns = 200000.0;
        run_case();

        defaults("reset_mid_run");
        reset_at_ns = 258000.0;
        run_case();

        defaults("ramp_offset_200ns");
        offset_ns = 200.0;
        run_case();

        defaults("pgt_on_clock_edge");
        on_edge = 1'b1;
        run_case();

        if (clean_trips > 0)
            $display("decode error over %0d clean trips: %0.2f to %0.2f mV about the model's reading",
                     clean_trips, error_min_mv, error_max_mv);
        else
            $display("decode error: no clean trip was read");
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

    initial begin
        #30ms;
        $fatal(1, "bench did not finish");
    end

endmodule
