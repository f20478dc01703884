// Reset test of freq_counter: every output known while rst_n is low and clk_osc idle

`timescale 1ps / 1ps

module counter_reset_tb;

    localparam longint REF_PERIOD = 100_000;
    localparam longint OSC_HALF   = 24_700;

    logic       clk_ref = 1'b0;
    logic       rst_n;
    logic       start   = 1'b0;
    logic       clk_osc = 1'b0;
    logic       osc_on  = 1'b0;
    wire  [9:0] count;
    wire        done;

    freq_counter dut (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .start   (start),
        .clk_osc (clk_osc),
        .count   (count),
        .done    (done)
    );

    always #(REF_PERIOD / 2) clk_ref = !clk_ref;

    always begin
        wait (osc_on);
        #(OSC_HALF) clk_osc = !clk_osc;
    end

    // output bits seen unknown at any sample
    logic [10:0] unknown = '0;
    int          samples = 0;

    task automatic sample_for(input longint duration);
        repeat (duration / 10_000) begin
            #(10_000);
            unknown |= {$isunknown(done), $isunknown(count[9]), $isunknown(count[8]),
                        $isunknown(count[7]), $isunknown(count[6]), $isunknown(count[5]),
                        $isunknown(count[4]), $isunknown(count[3]), $isunknown(count[2]),
                        $isunknown(count[1]), $isunknown(count[0])};
            samples++;
        end
    endtask

    initial begin
        #(64'd100_000_000);
        $fatal(1, "counter_reset_tb: the test did not finish within 100 us");
    end

    initial begin
        // rst_n falls from unknown at 1 ns so that every flop sees the edge.
        // A level held from time 0 would give no event in simulation.
        #(1_000) rst_n = 1'b0;
        #(1_000);

        // held low from power-up, start toggled twice
        fork
            sample_for(3_000_000);
            begin
                #(800_030) start = 1'b1;
                #(500_000) start = 1'b0;
                #(500_000) start = 1'b1;
                #(500_000) start = 1'b0;
            end
        join

        // rst_n low again during a count, clk_osc stopped with it
        rst_n = 1'b1;
        osc_on = 1'b1;
        #(1_000_030) start = 1'b1;
        #(3_000_000) start = 1'b0;
        rst_n = 1'b0;
        osc_on = 1'b0;
        sample_for(3_000_000);

        $display("reset samples %0d, unknown bits %b (done, count[9:0])", samples, unknown);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
