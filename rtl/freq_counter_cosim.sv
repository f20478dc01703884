// freq_counter as seen from ngspice's d_cosim (simulation only, never synthesised)

`timescale 1ns / 1ps

module freq_counter_cosim (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       clk_osc,
    output logic [9:0] count,
    output logic       done
);

    // An adc_bridge reports an input between in_low and in_high as unknown,
    // and 0 -> x -> 1 would be two rising edges here. Each input therefore
    // keeps its last known level through x, which makes the bridge pair a
    // Schmitt trigger. always_latch also runs once at time 0, after d_cosim
    // has set every input to 0 without an event, so a rst_n held low from
    // the start still reaches the counter as a falling edge.
    logic clk_ref_level, rst_n_level, start_level, clk_osc_level;

    always_latch if (clk_ref === 1'b0 || clk_ref === 1'b1) clk_ref_level = clk_ref;
    always_latch if (rst_n === 1'b0 || rst_n === 1'b1)     rst_n_level   = rst_n;
    always_latch if (start === 1'b0 || start === 1'b1)     start_level   = start;
    always_latch if (clk_osc === 1'b0 || clk_osc === 1'b1) clk_osc_level = clk_osc;

    freq_counter counter (
        .clk_ref (clk_ref_level),
        .rst_n   (rst_n_level),
        .start   (start_level),
        .clk_osc (clk_osc_level),
        .count   (count),
        .done    (done)
    );

endmodule
