`timescale 1ns/1ps

// Filkor as an SoC sees it: the model driven through its ports alone, with a committed parameter
// file. The host enables the pump, waits for regulation, steps its load from 100 to 200 uA and back,
// disables the pump and checks OUT at each step. Prints tb_soc_failures = N.
module tb_soc;

    localparam real TARGET_V = 7.0;
    localparam real BAND_V = 0.14;
    localparam real RIPPLE_V = 0.25;

    logic       CLK = 0;
    logic       EN = 0;
    logic [1:0] CODE = 2'd0;
    logic [3:0] TRIM = 4'd8;
    logic       CAL_LOAD = 0;
    logic       ABOVE, PUMP_ON;
    real        REF = 1.2;
    real        ILOAD = 100e-6;
    real        OUT;

    filkor_model #(.PARAMS("model/params/filkor_tt.params")) pump (
        .CLK, .EN, .CODE, .TRIM, .CAL_LOAD, .REF, .ILOAD, .OUT, .ABOVE, .PUMP_ON);

    int failures = 0;
    int enabled;

    always #25 CLK = ~CLK;

    always @(posedge CLK)
        if (PUMP_ON === 1'b1)
            enabled++;

    // mean and peak to peak of OUT over a window, sampled every nanosecond
    task automatic check_window(input string name, input real window_us, input real low_v, input real high_v,
                                input real most_ripple_v);
        real sum = 0.0, lowest = OUT, highest = OUT, mean;
        int  samples = 0;
        enabled = 0;
        repeat (int'(window_us * 1e3)) begin
            #1;
            sum += OUT;
            samples++;
            if (OUT < lowest) lowest = OUT;
            if (OUT > highest) highest = OUT;
        end
        mean = sum / samples;
        $display("%s: mean %.4f V, ripple %.1f mV, %0d enabled cycles", name, mean, (highest - lowest) * 1e3, enabled);
        if (mean < low_v || mean > high_v) begin
            $display("FAIL %s: mean %.4f V outside %.3f to %.3f V", name, mean, low_v, high_v);
            failures++;
        end
        if (highest - lowest > most_ripple_v) begin
            $display("FAIL %s: ripple %.1f mV over %.0f mV", name, (highest - lowest) * 1e3, most_ripple_v * 1e3);
            failures++;
        end
    endtask

    initial begin
        #1000;
        EN = 1;
        #10000;
        check_window("100 uA", 10.0, TARGET_V - BAND_V, TARGET_V + BAND_V, RIPPLE_V);

        ILOAD = 200e-6;
        #5000;
        check_window("200 uA", 10.0, TARGET_V - BAND_V, TARGET_V + BAND_V, RIPPLE_V);

        ILOAD = 100e-6;
        CODE = 2'd3;
        #5000;
        check_window("100 uA, CODE 3", 10.0, TARGET_V - BAND_V, TARGET_V + BAND_V, RIPPLE_V);

        // a lower reference moves OUT down with it
        REF = 1.1;
        #10000;
        check_window("REF 1.1 V", 5.0, TARGET_V * 1.1 / 1.2 - BAND_V, TARGET_V * 1.1 / 1.2 + BAND_V, RIPPLE_V);

        // disabled, the host's load takes OUT down and no cycle is enabled
        EN = 0;
        enabled = 0;
        #20000;
        if (enabled != 0 || OUT > 1.0) begin
            $display("FAIL disabled: %0d enabled cycles, OUT %.3f V after 20 us", enabled, OUT);
            failures++;
        end
        $display("tb_soc_failures = %0d", failures);
        $finish;
    end

endmodule
