// Measures the test-mode oscillation against the 10 MHz tester clock. A rising
// start opens a gate of exactly 64 clk_ref periods, and one counter on each
// clk_osc edge counts while its own copy of the synchronised gate is open, so
// count (their sum, 256 at 20 MHz) resolves half an oscillation period. done
// returns through two clk_ref flops once both counters have stopped, and count
// is loaded in the clk_ref domain at that point. A start during a count holds
// the gate low for two clk_ref periods before the new gate opens.

`timescale 1ns / 1ps

module freq_counter (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       clk_osc,
    output logic [9:0] count,
    output logic       done
);

    localparam int GATE_PERIODS = 64;

    typedef enum logic [1:0] {IDLE, GATE, DRAIN, PAUSE} state_t;

    // clk_ref domain: start edge, gate timer, result
    state_t     state;
    logic       start_last;
    logic [5:0] periods;
    logic       gate;
    logic       seen_active;
    logic       active_meta, active_sync;

    // clk_osc domain, one synchroniser and counter per edge
    logic       rise_meta, rise_sync, rise_open;
    logic       fall_meta, fall_sync, fall_open;
    logic [8:0] rise_count, fall_count;
    logic       active;

    wire start_rise = start && !start_last;

    // gate and result
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            start_last  <= 1'b0;
            periods     <= '0;
            gate        <= 1'b0;
            seen_active <= 1'b0;
            count       <= '0;
            done        <= 1'b0;
        end else begin
            start_last <= start;

            // A gate that stayed open through a second start would let both
            // counters run on from the first one, so a start during a count
            // pauses the gate long enough for each edge's synchroniser to
            // see it low (two clk_ref periods, longer than one clk_osc
            // period down to 5 MHz).
            if (start_rise) begin
                if (state == IDLE) begin
                    state <= GATE;
                    gate  <= 1'b1;
                end else begin
                    state <= PAUSE;
                    gate  <= 1'b0;
                end
                periods     <= '0;
                seen_active <= 1'b0;
                count       <= '0;
                done        <= 1'b0;
            end else begin
                case (state)
                    PAUSE: begin
                        periods <= periods + 1'b1;
                        if (periods == 6'd1) begin
                            periods <= '0;
                            gate    <= 1'b1;
                            state   <= GATE;
                        end
                    end

                    GATE: begin
                        periods     <= periods + 1'b1;
                        seen_active <= seen_active || active_sync;
                        if (periods == 6'(GATE_PERIODS - 1)) begin
                            gate  <= 1'b0;
                            state <= DRAIN;
                        end
                    end

                    // The counters are read only after their activity flag has
                    // been seen high and then low again, so a dead clk_osc
                    // never raises done.
                    DRAIN: begin
                        seen_active <= seen_active || active_sync;
                        if (seen_active && !active_sync) begin
                            count <= {1'b0, rise_count} + {1'b0, fall_count};
                            done  <= 1'b1;
                            state <= IDLE;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    // activity back into clk_ref
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            active_meta <= 1'b0;
            active_sync <= 1'b0;
        end else begin
            active_meta <= active;
            active_sync <= active_meta;
        end
    end

    // rising-edge counter
    // The first edge that sees the gate open restarts the count at 1, which
    // clears the previous result without rst_n and without clk_osc running
    // between two measurements.
    always_ff @(posedge clk_osc or negedge rst_n) begin
        if (!rst_n) begin
            rise_meta  <= 1'b0;
            rise_sync  <= 1'b0;
            rise_open  <= 1'b0;
            rise_count <= '0;
        end else begin
            rise_meta <= gate;
            rise_sync <= rise_meta;
            rise_open <= rise_sync;
            if (rise_sync)
                rise_count <= rise_open ? rise_count + 1'b1 : 9'd1;
        end
    end

    // falling-edge counter
    always_ff @(negedge clk_osc or negedge rst_n) begin
        if (!rst_n) begin
            fall_meta  <= 1'b0;
            fall_sync  <= 1'b0;
            fall_open  <= 1'b0;
            fall_count <= '0;
        end else begin
            fall_meta <= gate;
            fall_sync <= fall_meta;
            fall_open <= fall_sync;
            if (fall_sync)
                fall_count <= fall_open ? fall_count + 1'b1 : 9'd1;
        end
    end

    // Activity falls on the first rising edge after both enables have fallen,
    // when both counts are final. fall_sync is a half-cycle path.
    always_ff @(posedge clk_osc or negedge rst_n) begin
        if (!rst_n)
            active <= 1'b0;
        else
            active <= rise_sync || fall_sync;
    end

endmodule
