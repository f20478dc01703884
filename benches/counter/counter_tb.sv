// Self-checking testbench of freq_counter around the oscillator model

`timescale 1ps / 1ps

module counter_tb;

    localparam longint REF_PERIOD = 100_000;
    localparam longint GATE       = 64 * REF_PERIOD;
    localparam longint START_HIGH = 500_000;
    localparam int     SEED       = 11;

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b0;
    logic       start   = 1'b0;
    wire        clk_osc;
    wire  [9:0] count;
    wire        done;

    osc_model osc (.clk_osc(clk_osc));

    freq_counter dut (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .start   (start),
        .clk_osc (clk_osc),
        .count   (count),
        .done    (done)
    );

    // clk_ref rises at 50 ns + k * 100 ns
    always #(REF_PERIOD / 2) clk_ref = !clk_ref;

    function automatic longint ref_edge_after(input longint t);
        return ((t - REF_PERIOD / 2) / REF_PERIOD + 1) * REF_PERIOD + REF_PERIOD / 2;
    endfunction

    // done monitor
    int      done_rises;
    longint  done_rise_at;
    logic [9:0] count_at_done;

    always @(posedge done) begin
        done_rises++;
        done_rise_at = $time;
        #1 count_at_done = count;
    end

    // results
    int   checks   = 0;
    int   failures = 0;
    int   last_count;
    logic busy = 1'b0;

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("miss: %s", what);
        end
    endtask

    // A start while a count runs (busy) closes the gate for two clk_ref
    // periods before the new gate opens, so the model moves the open instant.
    function automatic longint open_after(input longint t_start);
        return ref_edge_after(t_start) + (busy ? 2 * REF_PERIOD : 0);
    endfunction

    task automatic wait_until(input longint t);
        if (t < $time)
            $fatal(1, "counter_tb: %0d ps is already past", t);
        #(t - $time);
    endtask

    // start pulses, driven beside the checks
    longint start_at;
    event   start_request;

    always @(start_request) begin
        wait_until(start_at);
        start = 1'b1;
        #(START_HIGH) start = 1'b0;
    end

    task automatic pulse_start(input longint at);
        start_at = at;
        -> start_request;
    endtask

    // One count, optionally with a second start `restart_after` from the
    // first gate's opening. The flops sample the gate's old value when a
    // clk_osc edge lands on the clk_ref edge that moves it, but in silicon
    // such an edge can resolve either way, so each edge exactly at the open
    // or close instant may or may not be counted, and every total from the
    // edges strictly inside to that plus the edges at both ends is accepted.
    task automatic measure(input string name, input longint t_start, input longint restart_after = 0);
        longint open_at, close_at, earliest, latest;
        int rise_in, rise_ends, fall_in, fall_ends, low, high;

        done_rises = 0;
        open_at = open_after(t_start);
        pulse_start(t_start);
        wait_until(t_start);
        busy = 1'b1;
        if (restart_after > 0) begin
            wait_until(t_start + START_HIGH + 1);
            pulse_start(open_at + restart_after);
            open_at = open_after(open_at + restart_after);
        end
        close_at = open_at + GATE;

        wait_until(open_at + 1);
        check(done === 1'b0, $sformatf("%s: done high after the gate opened", name));

        // The activity flag falls on the third rising edge that sees the gate
        // closed, two to three clk_osc periods after the close, and done
        // follows on the second or third clk_ref edge after that.
        earliest = close_at + 2 * osc.period + 2 * REF_PERIOD;
        latest   = close_at + 3 * osc.period + 3 * REF_PERIOD;
        wait_until(close_at);
        check(done_rises == 0, $sformatf("%s: done rose during the gate", name));
        wait_until(latest + 2);
        check(done_rises == 1 && done_rise_at >= earliest && done_rise_at <= latest,
              $sformatf("%s: done rose %0d times, last at %0d ps, against once in [%0d, %0d]",
                        name, done_rises, done_rise_at, earliest, latest));
        if (done_rises > 0)
            busy = 1'b0;

        osc.edges(1'b1, open_at, close_at, rise_in, rise_ends);
        osc.edges(1'b0, open_at, close_at, fall_in, fall_ends);
        low  = rise_in + fall_in;
        high = low + rise_ends + fall_ends;
        last_count = count_at_done;
        check(count_at_done >= low && count_at_done <= high,
              $sformatf("%s: count %0d, expected %0d to %0d", name, count_at_done, low, high));

        #(1_000_000);
        check(done === 1'b1 && count === count_at_done,
              $sformatf("%s: count or done moved after done", name));

        $display("case %s: %.4f MHz, duty %.1f%%, count %0d, expected %0d to %0d",
                 name, 1.0e6 / osc.period, 100.0 * osc.high / osc.period, count_at_done, low, high);
    endtask

    // stop clk_osc just after its next edge to `level`
    task automatic stop_osc(input logic level);
        if (osc.running) begin
            osc.halt(osc.next_after(level, $time) + 1);
            wait (!osc.running);
        end
        if (clk_osc !== level)
            $fatal(1, "counter_tb: clk_osc stopped at the wrong level");
    endtask

    // A count at one frequency, duty cycle and phase. The phase places the
    // rising edges at open + phase * period, and the clock starts
    // `on_after_open` from the gate's opening (negative: before it).
    task automatic count_case(input string name, input real mhz, input real duty_pct,
                              input real phase, input longint on_after_open = -1_000_000,
                              input longint restart_after = 0);
        longint period, high, t_start, open_at, on;

        period = longint'($rtoi(1.0e6 / mhz + 0.5));
        high   = longint'($rtoi(period * duty_pct / 100.0 + 0.5));
        if (osc.running) begin
            osc.halt($time + 1);
            wait (!osc.running);
        end

        t_start = ref_edge_after($time + 1_200_000) + 30_000;
        open_at = open_after(t_start);
        on = open_at + on_after_open;
        if (restart_after > 0)
            open_at = ref_edge_after(open_at + restart_after) + 2 * REF_PERIOD;
        osc.start(open_at + longint'($rtoi(phase * period)), period, high, on);
        measure(name, t_start, restart_after);
    endtask

    // start with clk_osc static: done must never rise
    task automatic dead_case(input string name);
        longint t_start;
        t_start = ref_edge_after($time + 1_200_000) + 30_000;
        done_rises = 0;
        pulse_start(t_start);
        wait_until(t_start);
        busy = 1'b1;
        #(3 * GATE);
        check(done_rises == 0 && done === 1'b0,
              $sformatf("%s: done rose %0d times with clk_osc static", name, done_rises));
        $display("case %s: clk_osc static at %b, done rose %0d times", name, clk_osc, done_rises);
    endtask

    // two counts without rst_n, clk_osc stopped in between
    task automatic stopped_pair(input string name, input real first_mhz, input real second_mhz,
                                input logic level, input longint on_after_open);
        count_case({name, "_first"}, first_mhz, 50.0, 0.31);
        stop_osc(level);
        #(3_000_000);
        count_case({name, "_second"}, second_mhz, 50.0, 0.62, on_after_open);
    endtask

    // A stalled case would leave clk_ref running for ever, so the run ends
    // at 1 ms of simulated time (the cases take about 0.51 ms).
    initial begin
        #(64'd1_000_000_000);
        $fatal(1, "counter_tb: the cases did not finish within 1 ms");
    end

    real    mhz_list[11] = '{10.0, 11.111, 13.4, 15.73, 17.9, 20.0, 21.37, 24.65, 27.1, 29.21, 30.0};
    real    duty_list[2] = '{45.0, 55.0};
    int     seed = SEED;
    logic   odd_seen;
    real    mhz, duty, phase;

    initial begin
        #(1_000_000) rst_n = 1'b1;

        // frequencies at one phase
        foreach (mhz_list[i])
            count_case($sformatf("freq_%0d", i), mhz_list[i], 50.0, 0.37);

        // Both ends of the gate land on clk_osc edges here, at the bottom of
        // the range and at the nominal 20 MHz.
        count_case("tie_10mhz", 10.0, 50.0, 0.0);
        count_case("tie_20mhz", 20.0, 50.0, 0.0);

        // duty cycle
        foreach (duty_list[i]) begin
            count_case($sformatf("duty_%0d_13mhz", i), 13.4, duty_list[i], 0.21);
            count_case($sformatf("duty_%0d_27mhz", i), 26.9, duty_list[i], 0.58);
        end

        // phase sweep, where odd totals show that each edge has its own gate
        odd_seen = 1'b0;
        for (int step = 0; step < 16; step++) begin
            count_case($sformatf("phase_%0d", step), 19.87, 50.0, step / 16.0);
            if (last_count % 2 == 1)
                odd_seen = 1'b1;
        end
        check(odd_seen, "phase sweep: no odd total at 19.87 MHz");

        // seeded frequencies, duty cycles and phases
        for (int draw = 0; draw < 8; draw++) begin
            mhz   = 10.0 + 20.0 * (($random(seed) & 32'h7fff_ffff) / 2147483648.0);
            duty  = 45.0 + 10.0 * (($random(seed) & 32'h7fff_ffff) / 2147483648.0);
            phase = ($random(seed) & 32'h7fff_ffff) / 2147483648.0;
            count_case($sformatf("seeded_%0d", draw), mhz, duty, phase);
        end

        // two counts without rst_n, clk_osc stopped low and then high; the
        // second oscillation starts before the gate, then 1.7 us into it
        stopped_pair("stopped_low", 17.3, 23.45, 1'b0, -800_000);
        stopped_pair("stopped_high", 26.1, 12.2, 1'b1, 1_700_000);

        // start again during the gate and while the counters drain
        count_case("restart_gate", 12.6, 50.0, 0.44, -1_000_000, 3_050_000);
        count_case("restart_drain", 28.3, 50.0, 0.13, -1_000_000, GATE + 130_000);

        // dead clk_osc, low and high, each followed by a count
        stop_osc(1'b1);
        dead_case("dead_high");
        count_case("after_dead_high", 22.2, 50.0, 0.8);
        stop_osc(1'b0);
        dead_case("dead_low");
        count_case("after_dead_low", 14.9, 50.0, 0.05);

        $display("checks %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
