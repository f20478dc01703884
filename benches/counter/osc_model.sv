// clk_out of the test-mode oscillator, as bursts of a fixed period, high time and phase

`timescale 1ps / 1ps

module osc_model (
    output logic clk_osc
);

    // burst: rising edges at anchor + k*period, falling edges high later
    longint anchor, period, high;
    longint first_edge, stop;
    logic   running;
    event   go;

    longint next_edge;
    logic   next_level;

    initial begin
        clk_osc = 1'b0;
        running = 1'b0;
        stop    = 0;
    end

    // The burst begins with the first edge at or after `on` that changes the
    // level, so a clock that stopped high starts again with a falling edge.
    task automatic start(input longint at_anchor, input longint at_period,
                         input longint at_high, input longint on);
        longint rise;
        if (running)
            $fatal(1, "osc_model: a burst started while another runs");
        if (at_high <= 0 || at_high >= at_period || on < $time)
            $fatal(1, "osc_model: bad burst");
        anchor = at_anchor;
        period = at_period;
        high   = at_high;
        rise = anchor;
        while (rise > on)
            rise -= period;
        while (rise < on)
            rise += period;
        if (clk_osc)
            first_edge = (rise - period + high >= on) ? rise - period + high : rise + high;
        else
            first_edge = rise;
        stop    = 64'h3fff_ffff_ffff_ffff;
        running = 1'b1;
        -> go;
    endtask

    // no edge at or after `off`; the level then stays as it is
    task automatic halt(input longint off);
        stop = off;
    endtask

    // next edge of one polarity after t on the burst's grid
    function automatic longint next_after(input logic rising, input longint t);
        longint edge_at;
        edge_at = rising ? anchor : anchor + high;
        while (edge_at > t)
            edge_at -= period;
        while (edge_at <= t)
            edge_at += period;
        return edge_at;
    endfunction

    always @(go) begin
        next_edge  = first_edge;
        next_level = !clk_osc;
        while (next_edge < stop) begin
            #(next_edge - $time);
            if (next_edge >= stop)
                break;
            clk_osc = next_level;
            next_edge += next_level ? high : period - high;
            next_level = !next_level;
        end
        running = 1'b0;
    end

    // Edges of one polarity of the running (or last) burst, counted as those
    // strictly between open_at and close_at (inner) and those exactly at
    // either instant (at_ends).
    task automatic edges(input logic rising, input longint open_at, input longint close_at,
                         output int inner, output int at_ends);
        longint t;
        inner   = 0;
        at_ends = 0;
        t = rising ? anchor : anchor + high;
        while (t > first_edge)
            t -= period;
        while (t < first_edge)
            t += period;
        for (; t < stop && t <= close_at; t += period) begin
            if (t > open_at && t < close_at)
                inner++;
            else if (t == open_at || t == close_at)
                at_ends++;
        end
    endtask

endmodule
