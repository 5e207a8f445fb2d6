`timescale 1ns/1ps

// Calibration on the model: the logic's choice, and the enabled cycles of one code in a long run.
module tb_calibration;

    logic       CLK;
    logic       RST_N = 0;
    logic       EN = 0;
    logic       ABOVE, PUMP_ON;
    logic [1:0] CODE, CALIBRATED_CODE;
    logic       CAL_LOAD, CALIBRATION_LOAD, DONE, CAL_OK;
    logic       fixed = 0, fixed_sink = 0;
    logic [1:0] fixed_code = 0;

    assign CODE = fixed ? fixed_code : CALIBRATED_CODE;
    assign CAL_LOAD = fixed ? fixed_sink : CALIBRATION_LOAD;

    logic [3:0] TRIM = 8;
    real        REF = 1.2;
    real        ILOAD = 100e-6;
    real        OUT;

    filkor_model model (.CLK, .EN, .CODE, .TRIM, .CAL_LOAD, .REF, .ILOAD, .OUT, .ABOVE, .PUMP_ON);
    filkor_cal logic_under_test (.CLK, .RST_N, .EN, .PUMP_ON, .ABOVE, .CODE(CALIBRATED_CODE),
                                 .CAL_LOAD(CALIBRATION_LOAD), .DONE, .CAL_OK);

    int  code, settle_cycles, window_cycles, limit_cycles, cycles;
    real host_load_a, calibration_host_load_a;

    bench_clock clock (.CLK);

    initial begin
        if (!$value$plusargs("settle_cycles=%d", settle_cycles) || !$value$plusargs("window_cycles=%d", window_cycles))
            $fatal(1, "tb_calibration: +settle_cycles=N and +window_cycles=N are required");

        host_load_a = ILOAD;

        if ($value$plusargs("code=%d", code)) begin
            if (code < 0 || code > 3)
                $fatal(1, "tb_calibration: CODE %0d is out of range", code);
            fixed = 1;
            fixed_code = code;
            // +sink: the code under the calibration sink alone, as the logic counts it
            if ($test$plusargs("sink")) begin
                fixed_sink = 1;
                ILOAD = 0.0;
            end
            RST_N = 1;
            EN = 1;
            count_window();
        end else if ($test$plusargs("calibrate")) begin
            if (!$value$plusargs("limit_cycles=%d", limit_cycles))
                $fatal(1, "tb_calibration: +limit_cycles=N is required to calibrate");

            // the host applies its load only once DONE is high, unless a sweep says otherwise
            if (!$value$plusargs("calibration_host_load_a=%g", calibration_host_load_a))
                calibration_host_load_a = 0.0;
            ILOAD = calibration_host_load_a;
            repeat (4) @(posedge CLK);
            RST_N = 1;
            EN = 1;
            cycles = 0;
            while (DONE !== 1'b1 && cycles < limit_cycles) begin
                @(posedge CLK);
                cycles++;
            end
            if (DONE !== 1'b1)
                $fatal(1, "tb_calibration: no DONE within %0d cycles", limit_cycles);
            $display("calibration_cycles = %0d", cycles);
            $display("calibrated_code = %0d", CALIBRATED_CODE);
            $display("cal_ok = %0d", CAL_OK);
            ILOAD = host_load_a;
            count_window();
        end else
            $fatal(1, "tb_calibration: give +code=N or +calibrate");
        $finish;
    end

    // Enabled cycles over the window, sampled mid-cycle as the logic samples them. With +phases=N
    // the window also opens one to N - 1 cycles later, each count printed as enabled_cycles_phase_K.
    task automatic count_window();
        int enabled = 0, phases = 1, cycle = 0;
        bit on [];
        void'($value$plusargs("phases=%d", phases));
        if (phases < 1)
            $fatal(1, "tb_calibration: +phases=%0d must be at least 1", phases);
        on = new[window_cycles + phases - 1];
        repeat (settle_cycles) @(posedge CLK);
        repeat (window_cycles + phases - 1) begin
            @(posedge CLK);
            on[cycle] = PUMP_ON === 1'b1;
            if (cycle < window_cycles && on[cycle])
                enabled++;
            cycle++;
        end
        $display("enabled_cycles = %0d", enabled);
        for (int phase = 1; phase < phases; phase++) begin
            enabled += on[phase + window_cycles - 1] - on[phase - 1];
            $display("enabled_cycles_phase_%0d = %0d", phase, enabled);
        end
        $display("vout_v = %.6f", OUT);
    endtask

endmodule
