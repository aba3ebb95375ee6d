// whisar model bench

`timescale 1ns / 1ps

module model_bench;
    localparam real PI = 3.14159265358979;
    localparam real CONVERSION_NS = 10000;

    real    vdd, lsb, vin;
    real    start_lsb, stop_lsb, vin_lsb, amplitude_lsb, cycles;
    string  mode, codes_path;
    integer waveform;
    integer conversions, written, codes_file;
    real    begin_ns;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b1;
    logic [7:0] data;
    logic       done;

    whisar_adc_model adc (.vin, .clk, .rst_n, .start, .data, .done);

    // Read the record's settings
    initial begin
        if (!$value$plusargs("mode=%s", mode)) mode = "dc";
        if (!$value$plusargs("codes=%s", codes_path)) codes_path = "codes.txt";
        if (!$value$plusargs("conversions=%d", conversions)) conversions = 1;
        if (!$value$plusargs("vdd=%f", vdd)) begin
            $display("error: the bench setting +vdd= is missing");
            $fatal(1);
        end
        if (!$value$plusargs("start_lsb=%f", start_lsb)) start_lsb = -2;
        if (!$value$plusargs("stop_lsb=%f", stop_lsb)) stop_lsb = 258;
        if (!$value$plusargs("vin_lsb=%f", vin_lsb)) vin_lsb = 127.5;
        if (!$value$plusargs("amplitude_lsb=%f", amplitude_lsb)) amplitude_lsb = 124;
        if (!$value$plusargs("cycles=%f", cycles)) cycles = 2039;
        if (mode == "dc") waveform = 0;
        else if (mode == "ramp") waveform = 1;
        else if (mode == "sine") waveform = 2;
        else begin
            $display("error: unknown mode %s", mode);
            $fatal(1);
        end
        lsb = vdd / 256;
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) begin
            $display("error: cannot write %s", codes_path);
            $fatal(1);
        end
        $display("model bench: %s, %0d conversions, codes to %s", mode, conversions, codes_path);
    end

    // Clock and reset as on the transistor benches
    // Rising edges fall at 0.5 us + k us, and reset is released at 1.25 us.
    initial begin
        #500;
        forever begin
            clk = 1'b1;
            #500 clk = 1'b0;
            #500;
        end
    end

    initial #1250 rst_n = 1'b1;

    // Drive the input every 50 ns
    // Conversions follow each other every 10 us from the first sample, so the
    // ramp spans the record and the sine is sampled coherently.
    initial begin
        begin_ns = 1500;
        forever begin
            case (waveform)
                0: vin = vin_lsb * lsb;
                1: vin = (start_lsb + (stop_lsb - start_lsb) * ($realtime - begin_ns) / (conversions * CONVERSION_NS)) * lsb;
                2: vin = (128 + amplitude_lsb * $sin(2 * PI * cycles / conversions * ($realtime - begin_ns) / CONVERSION_NS)) * lsb;
            endcase
            #50;
        end
    end

    // Write each code a quarter clock after done
    initial begin
        written = 0;
        while (written < conversions) begin
            @(posedge done);
            #250;
            if ($isunknown(data)) begin
                $display("error: conversion %0d gave an unknown code %b", written, data);
                $fatal(1);
            end
            $fdisplay(codes_file, "%0d", data);
            written++;
        end
        $fclose(codes_file);
        $display("model bench: wrote %0d codes", written);
        $finish;
    end
endmodule
