`timescale 1ns/1ps

// Model runs for the benches: unregulated, regulated, or OUT held for the charge a cycle.
module tb_model;

    logic       CLK;
    logic       EN = 0;
    logic [1:0] CODE = 0;
    logic [3:0] TRIM = 8;
    logic       CAL_LOAD = 0;
    logic       ABOVE, PUMP_ON;
    real        REF = 1.2;
    real        ILOAD = 100e-6;
    real        OUT;

    filkor_model dut (.CLK, .EN, .CODE, .TRIM, .CAL_LOAD, .REF, .ILOAD, .OUT, .ABOVE, .PUMP_ON);

    int    code, trim, cycles, hold_cycles;
    real   run_us, window_us, hold_v, enable_ns, period_ns;
    real   sum_v, low_v, high_v, samples, last_outside_ns;
    int    pulses_at_window, cycles_in_window;
    real   delivered_before;

    localparam real TARGET_V = 7.0;
    localparam real BAND_V = 0.14;
    // start-up as the transistor benches take it: the mean over the trailing microsecond
    localparam int TRAILING_NS = 1000;
    real trailing [0:TRAILING_NS-1];
    real trailing_sum = 0.0;
    int  sample = 0;

    task automatic take_sample();
        trailing_sum += OUT - trailing[sample % TRAILING_NS];
        trailing[sample % TRAILING_NS] = OUT;
        sample++;
        if (sample >= TRAILING_NS && $realtime >= enable_ns + TRAILING_NS
            && (trailing_sum / TRAILING_NS < TARGET_V - BAND_V || trailing_sum / TRAILING_NS > TARGET_V + BAND_V))
            last_outside_ns = $realtime;
    endtask

    bench_clock clock (.CLK);

    initial begin
        if (!$value$plusargs("code=%d", code))
            $fatal(1, "tb_model: +code=N is missing");
        if (code < 0 || code > 3)
            $fatal(1, "tb_model: CODE %0d is out of range", code);
        CODE = code;
        if ($value$plusargs("trim=%d", trim))
            TRIM = trim;
        void'($value$plusargs("load_a=%g", ILOAD));
        void'($value$plusargs("ref_v=%g", REF));
        if (!$value$plusargs("run_us=%g", run_us))
            run_us = 20.0;
        if (!$value$plusargs("window_us=%g", window_us))
            window_us = 5.0;
        if (!$value$plusargs("enable_ns=%g", enable_ns))
            enable_ns = 500.0;
        if (window_us * 1e3 >= run_us * 1e3 - enable_ns)
            $fatal(1, "tb_model: the window (%g us) must end the run (%g us) after EN", window_us, run_us);
        period_ns = 50.0;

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

    // From the rest state: EN at enable_ns, figures over the last window_us of the run.
    // Start-up runs from EN to where the trailing mean enters 7.00 V +/-2% for good.
    task automatic run_loop(input bit open);
        #0.5;
        dut.gate_open = open;
        last_outside_ns = -1.0;
        foreach (trailing[index])
            trailing[index] = 0.0;
        #(enable_ns - 0.5);
        EN = 1;
        repeat (int'(run_us * 1e3 - window_us * 1e3 - enable_ns)) begin
            #1;
            take_sample();
        end
        pulses_at_window = dut.pulse_count;
        sum_v = 0.0;
        samples = 0.0;
        low_v = OUT;
        high_v = OUT;
        repeat (int'(window_us * 1e3)) begin
            #1;
            sum_v += OUT;
            samples += 1.0;
            if (OUT < low_v) low_v = OUT;
            if (OUT > high_v) high_v = OUT;
            take_sample();
        end
        cycles_in_window = int'(window_us * 1e3 / period_ns);
        $display("vout_mean_v = %.6f", sum_v / samples);
        $display("ripple_v = %.6f", high_v - low_v);
        $display("enabled_share = %.6f", real'(dut.pulse_count - pulses_at_window) / cycles_in_window);
        if (last_outside_ns < 0.0)
            $fatal(1, "tb_model: OUT entered the band before a whole trailing microsecond");
        $display("startup_us = %.6f", (last_outside_ns + 1.0 - enable_ns) * 1e-3);
        $display("in_band_at_end = %0d", last_outside_ns < (run_us - window_us) * 1e3);
    endtask

    // OUT held from the rest state: the charge a cycle over the last ten of hold_cycles
    task automatic hold_pulses();
        if (!$value$plusargs("hold_v=%g", hold_v))
            $fatal(1, "tb_model: +hold_v=V is missing in hold mode");
        if (!$value$plusargs("hold_cycles=%d", hold_cycles))
            hold_cycles = 200;
        #0.5;
        dut.hold_v = hold_v;
        dut.hold = 1;
        dut.gate_open = 1;
        EN = 1;
        repeat (hold_cycles - 10) @(negedge CLK);
        #1;
        delivered_before = dut.delivered_c;
        repeat (10) @(negedge CLK);
        #1;
        $display("continuous_charge_c = %.6e", (dut.delivered_c - delivered_before) / 10.0);
    endtask

endmodule
