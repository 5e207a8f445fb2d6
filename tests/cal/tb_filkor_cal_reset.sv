`timescale 1ns/1ps

// Reset test of filkor_cal: no output bit may be unknown from the assertion of RST_N on.
module tb_filkor_cal_reset;

    localparam int AFTER_RELEASE = 40;

    logic       CLK;
    logic       RST_N;
    logic       EN, PUMP_ON, ABOVE;
    logic [1:0] CODE;
    logic       CAL_LOAD, DONE, CAL_OK;

    filkor_cal dut (.CLK, .RST_N, .EN, .PUMP_ON, .ABOVE, .CODE, .CAL_LOAD, .DONE, .CAL_OK);

    bench_clock clock (.CLK);

    int unknown_outputs = 0;
    int checks = 0;
    int cycle = 0;
    logic above_level = 1'b0;

    // known stimulus, PUMP_ON on three cycles in four, changed clear of the rising edge
    always @(negedge CLK) cycle++;

    task automatic drive_known(logic enable);
        EN = enable;
        ABOVE = above_level;
        PUMP_ON = cycle % 4 != 0;
    endtask

    task automatic expect_state(bit done);
        if (done ? DONE !== 1'b1 : CAL_LOAD !== 1'b1)
            $fatal(1, "tb_filkor_cal_reset: the logic is not %s at %0d ns", done ? "done" : "calibrating", $time);
    endtask

    task automatic check(string where);
        logic [4:0] outputs;
        outputs = {CODE, CAL_LOAD, DONE, CAL_OK};
        checks++;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown_outputs++;
                if (unknown_outputs <= 5)
                    $display("# unknown output at %0d ns, %s: CODE %b CAL_LOAD %b DONE %b CAL_OK %b",
                             $time, where, CODE, CAL_LOAD, DONE, CAL_OK);
            end
    endtask

    task automatic run_known(int count);
        repeat (count) begin
            @(negedge CLK);
            #5;
            drive_known(1'b1);
        end
    endtask

    // Assert RST_N between edges and hold it three cycles, with the inputs known or unknown, then
    // release it with the inputs known.
    task automatic reset_pulse(string name, bit unknown_inputs);
        int earlier = unknown_outputs;
        RST_N = 1'b0;
        if (unknown_inputs) begin
            EN = 1'bx;
            PUMP_ON = 1'bx;
            ABOVE = 1'bx;
        end
        #0.5;
        check({name, ", assertion"});
        repeat (6) begin
            @(CLK);
            #0.5;
            check({name, ", in reset"});
        end
        #12;
        drive_known(1'b1);
        RST_N = 1'b1;
        #0.5;
        check({name, ", release"});
        repeat (2 * AFTER_RELEASE) begin
            @(CLK);
            #0.5;
            check({name, ", after release"});
            if (CLK == 1'b0)
                drive_known(1'b1);
        end
        $display("# %s: %0d unknown output bits", name, unknown_outputs - earlier);
    endtask

    initial begin
        // power-up, everything unknown until RST_N falls
        RST_N = 1'bx;
        EN = 1'bx;
        PUMP_ON = 1'bx;
        ABOVE = 1'bx;
        #3;
        reset_pulse("power-up, inputs unknown", 1);

        // ABOVE low holds the logic waiting, then high lets it settle and count
        expect_state(0);
        reset_pulse("waiting, inputs known", 0);
        above_level = 1'b1;
        run_known(30);
        expect_state(0);
        reset_pulse("settling, inputs unknown", 1);
        run_known(400);
        expect_state(0);
        reset_pulse("counting, inputs known", 0);
        run_known(400);
        expect_state(0);
        reset_pulse("counting, inputs unknown", 1);

        // PUMP_ON on three cycles in four keeps every code, so DONE comes after four windows
        run_known(5000);
        expect_state(1);
        reset_pulse("done, inputs unknown", 1);
        run_known(5000);
        expect_state(1);
        reset_pulse("done, inputs known", 0);

        $display("# %0d checks", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
