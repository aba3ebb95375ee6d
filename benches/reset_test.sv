// sar_ctrl reset test

`timescale 1ns / 1ps

module reset_test;
    localparam real PERIOD = 1000;
    localparam real HALF = 500;
    localparam int  WIDTH = 31;

    real  vdd, vin;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic [7:0] data;
    logic       done;

    whisar_adc_model adc (.vin, .clk, .rst_n, .start, .data, .done);

    // Gather every output of sar_ctrl
    wire [WIDTH - 1:0] outputs = {adc.control.trk, adc.control.trk_b, adc.control.ref_b, adc.control.gnd,
                                  adc.control.tp_on, adc.control.tp_on_b, adc.control.cmp_clk,
                                  adc.control.data, adc.control.done};

    function automatic string bit_name(input int index);
        if (index == 30) return "trk";
        if (index == 29) return "trk_b";
        if (index >= 21) return $sformatf("ref_b[%0d]", index - 21);
        if (index >= 12) return $sformatf("gnd[%0d]", index - 12);
        if (index == 11) return "tp_on";
        if (index == 10) return "tp_on_b";
        if (index == 9)  return "cmp_clk";
        if (index >= 1)  return $sformatf("data[%0d]", index - 1);
        return "done";
    endfunction

    // Run the clock from time 0
    initial begin
        #(HALF);
        forever begin
            clk = 1'b1;
            #(HALF) clk = 1'b0;
            #(HALF);
        end
    end

    // Judge outputs from 1 ns after the second rising edge in reset
    // rst_n is low from time 0 without a falling edge, so the reset
    // synchroniser clears on the first rising edge and clears the state
    // behind it. result has no reset and loads 8'h80 on the next edge,
    // because at the first edge the counter is still unknown. The kit's
    // functional models have no delay, so 1 ns lets the edge take effect.
    int   reset_edges = 0;
    logic judged = 1'b0;
    logic [WIDTH - 1:0] unknown = '0;
    real  known_from;

    always @(posedge clk) if (!rst_n && reset_edges < 2) begin
        reset_edges++;
        if (reset_edges == 2) begin
            #1;
            judged = 1'b1;
            known_from = $realtime;
            judge("after the second edge");
        end
    end

    task automatic judge(input string when);
        for (int index = 0; index < WIDTH; index++)
            if (judged && $isunknown(outputs[index]) && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("unknown output at %0.3f us (%0s): %0s = %b", $realtime / 1000, when,
                         bit_name(index), outputs[index]);
            end
    endtask

    // Sample on every change, at every clock edge and every 100 ns
    always @(outputs) judge("change");

    always @(clk) begin
        judge("clock edge");
        #1 judge("after a clock edge");
    end

    initial forever begin
        #100;
        judge("between edges");
    end

    // Count the conversions
    int dones = 0;

    always @(posedge done) if (judged) dones++;

    initial begin
        int count;
        if (!$value$plusargs("vdd=%f", vdd)) begin
            $display("error: the bench setting +vdd= is missing");
            $fatal(1);
        end
        vin = 100.5 * vdd / 256;

        // Hold reset for four rising edges and release it between edges
        #4250 rst_n = 1'b1;
        $display("reset test: rst_n released at %0.3f us, outputs judged from %0.3f us", $realtime / 1000,
                 known_from / 1000);

        // Stay idle with start low for three conversion times
        #30000;
        $display("reset test: %0d conversions with start low", dones);

        // Convert with start high
        start = 1'b1;
        #45000;
        start = 1'b0;
        #15000;
        $display("reset test: %0d conversions in all", dones);

        count = 0;
        for (int index = 0; index < WIDTH; index++) count += unknown[index];
        $display("unknown_outputs = %0d", count);
        $finish;
    end
endmodule
