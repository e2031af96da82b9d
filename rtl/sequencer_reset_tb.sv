`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD_NS = 100.0;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic pgt = 1'bx;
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

    int  unknown_outputs = 0;
    int  samples = 0;
    bit  watching = 1'b0;
    bit  seen_done = 1'b0;
    int  edges = 0;
    int  done_edge;

    // both clock edges, and every change of an output in between
    always @(clk or tdo or done)
        if (watching) begin
            samples = samples + 1;
            if ($isunknown(tdo))
                unknown_outputs = unknown_outputs + 1;
            if ($isunknown(done))
                unknown_outputs = unknown_outputs + 1;
        end

    always @(posedge clk)
        if (rst_n === 1'b1)
            edges = edges + 1;

    initial begin
        // power-up with every register, rst_n and pgt unknown and the clock running
        #(3.3 * PERIOD_NS);
        rst_n = 1'b0;
        @(posedge clk);
        watching = 1'b1;

        repeat (10) @(posedge clk);
        #(0.37 * PERIOD_NS);
        rst_n = 1'b1;

        // pgt stays unknown past the release, then a full ramp's trips
        repeat (40) @(posedge clk);
        pgt = 1'b0;
        wait (edges == 1200);
        #(0.21 * PERIOD_NS);
        pgt = 1'b1;
        wait (edges == 2570);
        #(0.64 * PERIOD_NS);
        pgt = 1'b0;

        fork
            wait (done === 1'b1);
            wait (edges == 4200);
        join_any
        seen_done = done === 1'b1;
        done_edge = edges;
        repeat (40) @(posedge clk);

        $display("%0d samples of tdo and done from the first clock under reset", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (!seen_done)
            $fatal(1, "done never rose, so the run after reset is not covered");
        $display("done rose at edge %0d after release", done_edge);
        $finish;
    end

endmodule
