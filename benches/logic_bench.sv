// sar_ctrl logic bench

`timescale 1ns / 1ps

module logic_bench;
    localparam real PERIOD = 1000;
    localparam real HALF = 500;
    localparam real SETTLE = 20;

    real  vdd, lsb, vin;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic [7:0] data;
    logic       done;

    whisar_adc_model adc (.vin, .clk, .rst_n, .start, .data, .done);

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("failure at %0.3f us: %s", $realtime / 1000, message);
    endtask

    function automatic real centre(input int code);
        return (code + 0.5) * lsb;
    endfunction

    function automatic int code_of(input real voltage);
        int code;
        code = $rtoi(voltage / lsb);
        if (voltage < 0) code = 0;
        if (code > 255) code = 255;
        return code;
    endfunction

    // Order the inputs
    // The sweep alternates k and 255 - k, so consecutive codes differ in
    // nearly every bit. The conversions after it cycle through eight patterns.
    function automatic int input_code(input int index);
        if (index < 256) return (index % 2) ? 255 - index / 2 : index / 2;
        case (index % 8)
            0: return 8'h55;
            1: return 8'hAA;
            2: return 8'h01;
            3: return 8'hFE;
            4: return 8'h7F;
            5: return 8'h80;
            6: return 8'h33;
            default: return 8'hCC;
        endcase
    endfunction

    // Run the clock, with pauses on request
    // Rising edges fall at 0.5 us + k us until a pause. pause_high and
    // pause_low hold the clock at that level for so many more periods.
    int pause_high = 0;
    int pause_low = 0;

    initial begin
        #(HALF);
        forever begin
            clk = 1'b1;
            #(HALF);
            if (pause_high > 0) begin
                #(pause_high * PERIOD);
                pause_high = 0;
            end
            clk = 1'b0;
            #(HALF);
            if (pause_low > 0) begin
                #(pause_low * PERIOD);
                pause_low = 0;
            end
        end
    end

    // Reference timing of the interface
    // Counted in rising edges of clk: reset ends on the second edge after
    // rst_n rises, start is seen two edges after it is sampled, a conversion
    // that is seen while idle begins one edge later, and done rises at R10,
    // nine edges after R1. ref_step is k after edge Rk and 0 when idle or at R0.
    // The input is taken at F1, and data holds the code from R10 on.
    int   edges = 0;
    real  last_rise = 0;
    int   ref_step = 0;
    int   ref_release = 0;
    logic ref_run = 1'b0;
    logic ref_done = 1'b0;
    logic [1:0] ref_start = 2'b00;
    real  ref_sample = 0;
    int   ref_code = 0;
    logic armed = 1'b0;
    event ref_edge;

    always @(posedge clk) begin
        logic seen;
        edges++;
        last_rise = $realtime;
        seen = ref_start[1];
        ref_start = {ref_start[0], start};
        if (rst_n && ref_release < 2) begin
            ref_release++;
        end else if (rst_n) begin
            armed = 1'b1;
            ref_done = ref_step == 9;
            if (ref_done) ref_code = code_of(ref_sample);
            if (ref_step == 0) ref_step = ref_run ? 1 : 0;
            else               ref_step = ref_step == 9 ? 0 : ref_step + 1;
            ref_run = seen | (ref_run & !ref_done);
        end
        -> ref_edge;
    end

    always @(negedge rst_n) begin
        ref_release = 0;
        ref_step = 0;
        ref_run = 1'b0;
        ref_done = 1'b0;
        ref_code = 0;
    end

    always @(negedge clk) if (ref_step == 1) ref_sample = vin;

    // Check done and the code after every rising edge
    int codes_checked [256];
    int conversions = 0;

    always @(ref_edge) if (armed) begin
        #(SETTLE);
        if (done !== ref_done)
            fail($sformatf("done = %b, expected %b (edge %0d, step %0d)", done, ref_done, edges, ref_step));
        if (ref_done) begin
            conversions++;
            codes_checked[ref_code]++;
            if (data !== ref_code)
                fail($sformatf("code %b (%0d), expected %0d from vin = %0.6f V", data, data, ref_code, ref_sample));
        end
    end

    // Check that done and data move only where they may
    // Both are registers, so they change at a rising edge of clk or when
    // reset is asserted, and data only at the edge where done rises.
    always @(done) if (armed) begin
        if ($isunknown(done))
            fail($sformatf("done = %b, expected 0 or 1", done));
        else if (!rst_n && done !== 1'b0)
            fail("done rose while rst_n was low, expected 0");
        else if (rst_n && $realtime - last_rise > SETTLE)
            fail($sformatf("done changed to %b %0.1f ns after the last rising edge, expected it at an edge",
                           done, $realtime - last_rise));
    end

    always @(data) if (armed) begin
        if ($isunknown(data))
            fail($sformatf("data = %b, expected a known code", data));
        else if (!rst_n && data !== 8'd0)
            fail($sformatf("data = %0d while rst_n was low, expected 0", data));
        else if (rst_n && !($realtime - last_rise <= SETTLE && ref_done))
            fail($sformatf("data changed to %0d %0.1f ns after edge %0d, expected no change until done rises",
                           data, $realtime - last_rise, edges));
    end

    // Check the order of the switches
    // From F1 the top plate and the hold node are held by their charge alone,
    // and a plate still following vin would carry them with an input step. A
    // plate with no switch closed floats, and the off switches' leakage then
    // moves the whole array, so only the break-before-make gaps may leave one.
    wire top_floats = adc.control.tp_on === 1'b0 && adc.control.tp_on_b === 1'b1;
    wire input_closed = adc.control.trk !== 1'b0 || adc.control.trk_b !== 1'b1;
    wire [8:0] plate_driven;

    for (genvar plate = 0; plate <= 8; plate++) begin : gen_plate_check
        if (plate < 8) begin : gen_with_ref
            assign plate_driven[plate] = input_closed || adc.control.ref_b[plate] !== 1'b1
                                         || adc.control.gnd[plate] !== 1'b0;
        end else begin : gen_terminal
            assign plate_driven[plate] = input_closed || adc.control.gnd[plate] !== 1'b0;
        end
    end

    always @(top_floats or input_closed) if (armed && top_floats && input_closed) begin
        #(SETTLE);
        if (top_floats && input_closed)
            fail($sformatf("trk = %b and trk_b = %b %0.1f ns into a floating top plate, expected the input switches open",
                           adc.control.trk, adc.control.trk_b, SETTLE));
    end

    always @(plate_driven) if (armed && plate_driven !== 9'h1ff) begin
        #(SETTLE);
        if (plate_driven !== 9'h1ff)
            fail($sformatf("bottom plates %b driven %0.1f ns after a switch change, expected every plate driven",
                           plate_driven, SETTLE));
    end

    // Check the spacing of back-to-back dones
    // The next conversion follows at once when start was high at R8, two
    // edges before done, and stays high until the next done.
    int   done_rises = 0;
    int   last_done_edge = -1;
    int   start_fall_edge = -10;
    logic interrupted = 1'b1;

    always @(negedge start or negedge rst_n) begin
        interrupted = 1'b1;
        if (!start) start_fall_edge = edges;
    end

    always @(posedge done) if (armed && rst_n) begin
        done_rises++;
        if (!interrupted && edges - last_done_edge != 10)
            fail($sformatf("done rose %0d clocks after the previous one while start stayed high, expected 10",
                           edges - last_done_edge));
        last_done_edge = edges;
        interrupted = !start || edges - start_fall_edge <= 3;
    end

    // Set the next input a quarter clock after each done
    int inputs = 0;

    always @(posedge ref_done) begin
        #(HALF / 2);
        inputs++;
        vin = centre(input_code(inputs));
    end

    // Step along the reference
    task automatic wait_step(input int step);
        do @(ref_edge); while (ref_step != step);
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(ref_edge);
    endtask

    task automatic expect_dones(input int previous, input int expected, input string what);
        #(SETTLE);
        if (done_rises - previous != expected)
            fail($sformatf("%0d dones %s, expected %0d", done_rises - previous, what, expected));
    endtask

    task automatic stop_clock(input int step, input logic level, input int periods);
        int previous;
        wait_step(step);
        #(HALF / 2);
        if (level) pause_high = periods;
        else begin
            #(HALF);
            pause_low = periods;
        end
        $display("logic bench: clock held %0s for %0d periods in step %0d at %0.3f us",
                 level ? "high" : "low", periods, step, $realtime / 1000);
        previous = done_rises;
        wait_step(0);
        wait_step(0);
        expect_dones(previous, 2, "for the stopped conversion and the next");
    endtask

    initial begin
        int previous;
        if (!$value$plusargs("vdd=%f", vdd)) begin
            $display("error: the bench setting +vdd= is missing");
            $fatal(1);
        end
        lsb = vdd / 256;
        vin = centre(input_code(0));

        // Release reset as on the transistor benches
        #1250 rst_n = 1'b1;

        // Stay idle while start is low
        wait_edges(20);
        expect_dones(0, 0, "while start was low");

        // Convert every code centre back to back
        #(HALF / 2);
        start = 1'b1;
        $display("logic bench: code sweep from %0.3f us", $realtime / 1000);
        while (inputs < 256) @(ref_edge);

        // Drop start within a conversion
        wait_step(3);
        #(HALF / 2);
        start = 1'b0;
        previous = done_rises;
        $display("logic bench: start low at %0.3f us", $realtime / 1000);
        wait_edges(40);
        expect_dones(previous, 1, "after start fell in step 3");

        // Start again from idle
        #(HALF / 2);
        start = 1'b1;
        previous = done_rises;
        wait_edges(13);
        expect_dones(previous, 1, "in the 13 clocks after start rose");

        // Toggle start before R8, which the conversions must not see
        wait_step(3);
        #(HALF / 2);
        start = 1'b0;
        wait_step(5);
        #(HALF / 2);
        start = 1'b1;
        previous = done_rises;
        wait_edges(30);
        expect_dones(previous, 3, "in 30 clocks after start was toggled in steps 3 to 5");

        // Toggle start across R8, which ends the run
        wait_step(7);
        #(HALF / 2);
        start = 1'b0;
        wait_step(9);
        #(HALF / 2);
        start = 1'b1;
        previous = done_rises;
        wait_edges(20);
        expect_dones(previous, 2, "in 20 clocks after start was toggled in steps 7 to 9");

        // Assert reset within a conversion
        reset_in_step(4);
        reset_in_step(1);
        reset_in_step(0);

        // Hold the clock in different places of a conversion
        stop_clock(2, 1'b1, 5);
        stop_clock(6, 1'b0, 5);
        stop_clock(9, 1'b1, 4);
        stop_clock(1, 1'b0, 6);
        stop_clock(0, 1'b1, 3);

        // Let the last conversion end
        wait_step(2);
        #(HALF / 2);
        start = 1'b0;
        wait_edges(30);

        // Check that every code was converted
        for (int code = 0; code < 256; code++)
            if (codes_checked[code] == 0) fail($sformatf("code %0d was never converted, expected every code", code));

        $display("logic bench: %0d conversions checked", conversions);
        $display("failures = %0d", failures);
        $finish;
    end

    task automatic reset_in_step(input int step);
        int previous;
        wait_step(step);
        #(HALF * 0.6);
        rst_n = 1'b0;

        // Move the input, so that the next code shows a fresh sample
        vin = centre(input_code(inputs + 4));
        #1;
        if (done !== 1'b0 || data !== 8'd0)
            fail($sformatf("done = %b and data = %0d with rst_n low, expected 0 and 0", done, data));
        wait_edges(3);
        #(HALF / 2);
        rst_n = 1'b1;
        $display("logic bench: reset in step %0d, released at %0.3f us", step, $realtime / 1000);
        previous = done_rises;
        wait_edges(13);
        expect_dones(previous, 1, "in the 13 clocks after reset was released");
    endtask

    // Stop a bench that hangs
    initial begin
        #50_000_000;
        fail("the bench did not finish within 50 ms");
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
