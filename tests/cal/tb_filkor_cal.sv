`timescale 1ns/1ps

// Self-checking testbench of filkor_cal on the Filkor model, one case a run (+case=NAME).
module tb_filkor_cal;

    localparam logic [1:0] RESET_CODE = 2'd0;
    localparam int FIRST_TIMEOUT = 1024;
    localparam int SETTLE = 64;
    localparam int WINDOW = 1024;
    localparam int TIMED_OUT = -1;
    localparam int NOT_RUN = -2;
    // four codes of at most 1024 + 64 + 1024 cycles, with room to spare
    localparam int CALIBRATION_LIMIT = 9000;

    logic       CLK;
    logic       RST_N = 0;
    logic       EN = 0;
    logic       ABOVE, PUMP_ON;
    logic [1:0] CODE;
    logic       CAL_LOAD, DONE, CAL_OK;

    logic [3:0] TRIM = 8;
    real        REF = 1.2;
    real        ILOAD = 100e-6;
    real        OUT;

    filkor_model model (.CLK, .EN, .CODE, .TRIM, .CAL_LOAD, .REF, .ILOAD, .OUT, .ABOVE, .PUMP_ON);
    filkor_cal dut (.CLK, .RST_N, .EN, .PUMP_ON, .ABOVE, .CODE, .CAL_LOAD, .DONE, .CAL_OK);

    bench_clock clock (.CLK);

    // scoreboard
    // It follows the codes from the outputs alone and times each code's wait, settle and window
    // on its own, counting PUMP_ON as sampled on the rising edges.
    typedef enum {OFF, WAITING, SETTLING, COUNTING, ENDED} phase_t;

    phase_t     phase = OFF;
    logic       above_seen = 0;
    logic       pump_seen = 0;
    logic       load_seen = 0;
    logic [1:0] code_seen = RESET_CODE;
    int         phase_cycles = 0;
    int         pump_count = 0;
    int         codes_started = 0;
    int         counts [4] = '{NOT_RUN, NOT_RUN, NOT_RUN, NOT_RUN};
    int         scoreboard_errors = 0;
    bit         calibrated = 0;
    int         expected_code = RESET_CODE;
    bit         expected_ok = 0;
    event       scored;

    function automatic void complain(string text);
        scoreboard_errors++;
        if (scoreboard_errors <= 5)
            $display("# scoreboard at %0d ns: %s", $time, text);
    endfunction

    function automatic void start_code();
        phase = WAITING;
        phase_cycles = 0;
        code_seen = CODE;
    endfunction

    function automatic void decide();
        int best, code;
        best = -1;
        for (int step = 0; step < 4; step++) begin
            code = (RESET_CODE + step) % 4;
            if (counts[code] >= 0 && counts[code] != WINDOW && (best < 0 || counts[code] < counts[best]))
                best = code;
        end
        expected_ok = best >= 0;
        expected_code = expected_ok ? best : RESET_CODE;
    endfunction

    always @(posedge CLK) begin
        if (RST_N !== 1'b1) begin
            phase = OFF;
            calibrated = 0;
        end else begin
            if ((^{CODE, CAL_LOAD, DONE, CAL_OK}) === 1'bx)
                complain("an output is unknown");

            // code changes and the end of a calibration
            if (CAL_LOAD === 1'b1 && load_seen !== 1'b1) begin
                if (CODE !== RESET_CODE)
                    complain($sformatf("calibration started on CODE %0d", CODE));
                if (DONE !== 1'b0)
                    complain("calibration started with DONE high");
                counts = '{NOT_RUN, NOT_RUN, NOT_RUN, NOT_RUN};
                codes_started = 1;
                calibrated = 0;
                start_code();
            end else if (CAL_LOAD === 1'b1 && CODE !== code_seen) begin
                if (phase != ENDED)
                    complain($sformatf("CODE %0d left before its window ended", code_seen));
                if (CODE !== code_seen + 2'd1)
                    complain($sformatf("CODE %0d followed CODE %0d", CODE, code_seen));
                codes_started++;
                start_code();
            end else if (CAL_LOAD !== 1'b1 && load_seen === 1'b1) begin
                if (DONE === 1'b1) begin
                    if (phase != ENDED || codes_started != 4)
                        complain($sformatf("DONE after %0d codes", codes_started));
                    decide();
                    calibrated = 1;
                    if (CODE !== expected_code || CAL_OK !== expected_ok)
                        complain($sformatf("result CODE %0d CAL_OK %0d, counts say CODE %0d CAL_OK %0d",
                                           CODE, CAL_OK, expected_code, expected_ok));
                end
                phase = OFF;
            end else if (phase == ENDED) begin
                complain($sformatf("CODE %0d held past its window", code_seen));
                phase = OFF;
            end

            // wait, settle and window of the code
            case (phase)
                WAITING:
                    if (above_seen) begin
                        phase = SETTLING;
                        phase_cycles = 0;
                    end else if (++phase_cycles == FIRST_TIMEOUT) begin
                        counts[code_seen] = TIMED_OUT;
                        phase = ENDED;
                    end
                SETTLING:
                    if (++phase_cycles == SETTLE) begin
                        phase = COUNTING;
                        phase_cycles = 0;
                        pump_count = 0;
                    end
                COUNTING: begin
                    pump_count += pump_seen;
                    if (++phase_cycles == WINDOW) begin
                        counts[code_seen] = pump_count;
                        phase = ENDED;
                    end
                end
                default: ;
            endcase
        end

        above_seen = ABOVE === 1'b1;
        pump_seen = PUMP_ON === 1'b1;
        load_seen = CAL_LOAD;
        -> scored;
    end

    // case helpers
    string case_name;
    int    failures = 0;

    function automatic string counts_text();
        string text, figure;
        int code;
        text = "";
        for (int step = 0; step < 4; step++) begin
            code = (RESET_CODE + step) % 4;
            case (counts[code])
                TIMED_OUT: figure = "timed out";
                NOT_RUN: figure = "not run";
                default: figure = $sformatf("%0d", counts[code]);
            endcase
            text = {text, step ? ", " : "", $sformatf("%0d: %s", code, figure)};
        end
        return text;
    endfunction

    function automatic string result_text();
        return $sformatf("CODE %0d CAL_OK %0d (scoreboard %0d, counts %s)", CODE, CAL_OK, expected_code, counts_text());
    endfunction

    function automatic void report(bit pass, string detail);
        if (!pass)
            failures++;
        $display("case %s: %s, %s", case_name, pass ? "pass" : "FAIL", detail);
    endfunction

    function automatic bit at_reset_values();
        return CODE === RESET_CODE && CAL_LOAD === 1'b0 && DONE === 1'b0 && CAL_OK === 1'b0;
    endfunction

    function automatic bit result_agrees();
        return calibrated && scoreboard_errors == 0 && DONE === 1'b1 && CAL_LOAD === 1'b0
               && CODE === expected_code[1:0] && CAL_OK === expected_ok;
    endfunction

    // Inputs change 7 ns after the rising edge, clear of the edge on which the logic samples them.
    task automatic next_cycle();
        @(scored);
        #7;
    endtask

    task automatic cycles(int count);
        repeat (count) next_cycle();
    endtask

    task automatic wait_done(output bit finished);
        int waited = 0;
        while (DONE !== 1'b1 && waited < CALIBRATION_LIMIT) begin
            next_cycle();
            waited++;
        end
        finished = DONE === 1'b1;

        // the scoreboard sees DONE on the next edge
        next_cycle();
    endtask

    task automatic wait_phase(phase_t target, int code, int cycle, output bit reached);
        int waited = 0;
        while (!(phase == target && code_seen == code && phase_cycles == cycle) && waited < CALIBRATION_LIMIT) begin
            next_cycle();
            waited++;
        end
        reached = waited < CALIBRATION_LIMIT;
    endtask

    task automatic leave_reset();
        RST_N = 0;
        EN = 0;
        cycles(5);
        RST_N = 1;
        cycles(5);
    endtask

    // Reset between edges, check the outputs at once and on every edge while it is held, then release.
    task automatic reset_pulse(string state, inout bit pass, inout string detail);
        bit good = 1;
        RST_N = 0;
        #0.5;
        good &= at_reset_values();
        repeat (6) begin
            @(CLK);
            #0.5;
            good &= at_reset_values();
        end
        #12;
        RST_N = 1;
        repeat (2) begin
            @(posedge CLK);
            #0.5;
            good &= at_reset_values();
        end
        if (!good) begin
            pass = 0;
            detail = {detail, ", not at reset values in ", state};
        end
    endtask

    // cases
    task automatic margin_case();
        bit finished;
        leave_reset();
        EN = 1;
        wait_done(finished);
        report(finished && result_agrees() && CODE === 2'd0 && CAL_OK === 1'b1, result_text());
    endtask

    task automatic tie_case();
        bit finished, tied;
        leave_reset();
        EN = 1;
        wait_done(finished);
        tied = counts[2] >= 0 && counts[2] == counts[3] && counts[2] < counts[1] && counts[2] < counts[0];
        report(finished && tied && result_agrees() && CODE === 2'd2 && CAL_OK === 1'b1,
               {tied ? "" : "codes 2 and 3 did not tie, ", result_text()});
    endtask

    // OUT starts charged above 7 V, as after a short EN low, so the weak reset code sees ABOVE at
    // once and is dropped on its window rather than on the time-out.
    task automatic never_case();
        bit finished;
        leave_reset();
        model.out_v = 7.8;
        EN = 1;
        wait_done(finished);
        report(finished && result_agrees() && counts[RESET_CODE] == WINDOW && CODE === 2'd3 && CAL_OK === 1'b1,
               result_text());
    endtask

    task automatic all_fail_case();
        bit finished;
        leave_reset();
        model.out_v = 7.8;
        EN = 1;
        wait_done(finished);
        report(finished && result_agrees() && counts[RESET_CODE] == WINDOW
               && counts[(RESET_CODE + 1) % 4] == TIMED_OUT && counts[(RESET_CODE + 2) % 4] == TIMED_OUT
               && counts[(RESET_CODE + 3) % 4] == TIMED_OUT && CODE === RESET_CODE && CAL_OK === 1'b0,
               result_text());
    endtask

    task automatic load_step_case();
        bit finished, reached;
        real light_load;
        leave_reset();
        EN = 1;
        wait_phase(COUNTING, 2, WINDOW / 2, reached);
        light_load = ILOAD;
        ILOAD = 1.6 * light_load;
        wait_done(finished);
        report(reached && finished && result_agrees() && CAL_OK === 1'b1,
               $sformatf("load %0.0f to %0.0f uA halfway through the window of code 2, %s",
                         light_load * 1e6, ILOAD * 1e6, result_text()));
    endtask

    task automatic abort_case();
        bit finished, reached, aborted = 1;
        leave_reset();
        EN = 1;
        wait_phase(COUNTING, 2, 300, reached);
        EN = 0;
        // two synchroniser flops and the state register
        cycles(4);
        repeat (200) begin
            aborted &= at_reset_values();
            next_cycle();
        end
        EN = 1;
        wait_done(finished);
        report(reached && aborted && finished && result_agrees() && CODE === 2'd0,
               {aborted ? "aborted to RESET_CODE, then " : "no clean abort, then ", result_text()});
    endtask

    task automatic reset_case();
        bit pass = 1, reached, finished, restarted;
        string detail = "";
        leave_reset();

        reset_pulse("idle", pass, detail);
        cycles(3);
        EN = 1;
        wait_phase(WAITING, RESET_CODE, 3, reached);
        pass &= reached;
        reset_pulse("waiting for ABOVE", pass, detail);
        wait_phase(SETTLING, RESET_CODE, 20, reached);
        pass &= reached;
        reset_pulse("settling", pass, detail);
        wait_phase(COUNTING, RESET_CODE, 300, reached);
        pass &= reached;
        reset_pulse("counting", pass, detail);
        wait_done(finished);
        if (!finished || CODE !== 2'd0) begin
            pass = 0;
            detail = {detail, $sformatf(", calibration gave CODE %0d DONE %0d", CODE, DONE)};
        end
        reset_pulse("done", pass, detail);

        // a reset released with EN already high starts again
        restarted = 0;
        repeat (8) begin
            next_cycle();
            restarted |= CAL_LOAD === 1'b1;
        end
        pass &= restarted;
        report(pass, {"reset in idle, waiting, settling, counting and done", detail,
                      restarted ? ", restarted with EN high" : ", no restart with EN high"});
    endtask

    task automatic after_done_case();
        bit finished, held = 1;
        logic [1:0] code;
        logic ok;
        leave_reset();
        EN = 1;
        wait_done(finished);
        code = CODE;
        ok = CAL_OK;
        repeat (5) begin
            EN = 0;
            repeat (20) begin
                next_cycle();
                held &= DONE === 1'b1 && CAL_LOAD === 1'b0 && CODE === code && CAL_OK === ok;
            end
            EN = 1;
            repeat (20) begin
                next_cycle();
                held &= DONE === 1'b1 && CAL_LOAD === 1'b0 && CODE === code && CAL_OK === ok;
            end
        end
        repeat (2500) begin
            next_cycle();
            held &= DONE === 1'b1 && CAL_LOAD === 1'b0 && CODE === code && CAL_OK === ok;
        end
        report(finished && held && scoreboard_errors == 0 && result_agrees(),
               {held ? "held after five EN pulses, " : "changed after DONE, ", result_text()});
    endtask

    // Each case needs its own parameter file, so the run checks that it was given the right one.
    function automatic bit given(string file);
        string path;
        if (!$value$plusargs("filkor_params=%s", path))
            return 0;
        return path.len() >= file.len() && path.substr(path.len() - file.len(), path.len() - 1) == file;
    endfunction

    initial begin
        if (!$value$plusargs("case=%s", case_name))
            case_name = "(none)";
        if (case_name == "margin" && given("cal_margin.params"))
            margin_case();
        else if (case_name == "tie" && given("cal_tie.params"))
            tie_case();
        else if (case_name == "never_regulates" && given("cal_never.params"))
            never_case();
        else if (case_name == "all_fail" && given("cal_fail.params"))
            all_fail_case();
        else if (case_name == "load_step" && given("cal_margin.params"))
            load_step_case();
        else if (case_name == "en_abort" && given("cal_margin.params"))
            abort_case();
        else if (case_name == "reset_states" && given("cal_margin.params"))
            reset_case();
        else if (case_name == "en_after_done" && given("cal_margin.params"))
            after_done_case();
        else
            report(0, "unknown case, or not its parameter file");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
