`timescale 1ns/1ps

// Model runs for the benches: unregulated, regulated, or OUT held for the charge of a pulse.
module tb_model;

    logic       CLK;
    logic       EN = 0;
    logic [1:0] CODE = 0;
    logic       CAL_LOAD = 0;
    logic       ABOVE, PUMP_ON;

    filkor_model dut (.CLK, .EN, .CODE, .CAL_LOAD, .ABOVE, .PUMP_ON);

    int    code;
    real   run_us, window_us, start_v, hold_v, load_override_a, period_ns;
    real   sum_v, low_v, high_v, samples;
    int    pulses_at_window, cycles_in_window;
    real   continuous_c, first_c, delivered_before;

    bench_clock clock (.CLK);

    initial begin
        if (!$value$plusargs("code=%d", code))
            $fatal(1, "tb_model: +code=N is missing");
        if (code < 0 || code > 3)
            $fatal(1, "tb_model: CODE %0d is out of range", code);
        CODE = code;
        if (!$value$plusargs("run_us=%g", run_us))
            run_us = 20.0;
        if (!$value$plusargs("window_us=%g", window_us))
            window_us = 5.0;
        if (window_us >= run_us)
            $fatal(1, "tb_model: the window (%g us) must be shorter than the run (%g us)", window_us, run_us);

        // the model reads its file at time 0
        #0.1;
        if ($value$plusargs("load_a=%g", load_override_a))
            dut.load_a = load_override_a;
        if (!$value$plusargs("start_v=%g", start_v))
            start_v = dut.supply_v;
        dut.out_v = start_v;
        period_ns = 1e9 / dut.clock_frequency_hz;

        if ($test$plusargs("unregulated"))
            run_loop(1);
        else if ($test$plusargs("regulated"))
            run_loop(0);
        else if ($test$plusargs("hold"))
            hold_pulses();
        else
            $fatal(1, "tb_model: give +unregulated, +regulated or +hold");
        $finish;
    end

    task automatic run_loop(input bit open);
        dut.gate_open = open;
        EN = 1;
        #((run_us - window_us) * 1e3 - 0.1);
        pulses_at_window = dut.pulse_count;
        sum_v = 0.0;
        samples = 0.0;
        low_v = dut.out_v;
        high_v = dut.out_v;
        repeat (int'(window_us * 1e3)) begin
            #1;
            sum_v += dut.out_v;
            samples += 1.0;
            if (dut.out_v < low_v) low_v = dut.out_v;
            if (dut.out_v > high_v) high_v = dut.out_v;
        end
        cycles_in_window = int'(window_us * 1e3 / period_ns);
        $display("vout_mean_v = %.6f", sum_v / samples);
        $display("ripple_v = %.6f", high_v - low_v);
        $display("enabled_share = %.6f", real'(dut.pulse_count - pulses_at_window) / cycles_in_window);
        $display("pulse_charge_c = %.6e", dut.pulse_charge(code, sum_v / samples));
    endtask

    // OUT held: four cycles on, two off, then one isolated pulse
    task automatic hold_pulses();
        if (!$value$plusargs("hold_v=%g", hold_v))
            $fatal(1, "tb_model: +hold_v=V is missing in hold mode");
        fork
            forever begin
                dut.out_v = hold_v;
                #0.5;
            end
        join_none
        EN = 1;
        repeat (4) @(negedge CLK);
        #(period_ns / 2);
        delivered_before = dut.delivered_c;
        @(negedge CLK);
        #1;
        EN = 0;
        #(period_ns / 2);
        continuous_c = dut.delivered_c - delivered_before;
        repeat (2) @(negedge CLK);
        #1;
        EN = 1;
        delivered_before = dut.delivered_c;
        @(negedge CLK);
        #(period_ns / 2);
        first_c = dut.delivered_c - delivered_before;
        $display("continuous_charge_c = %.6e", continuous_c);
        $display("first_charge_c = %.6e", first_c);
        disable fork;
    endtask

endmodule
