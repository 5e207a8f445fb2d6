`timescale 1ns/1ps

// 20 MHz bench clock, first rising edge at 10 ns as in the transistor benches
module bench_clock (output logic CLK);

    initial begin
        CLK = 0;
        #10;
        forever begin
            CLK = 1;
            #25;
            CLK = 0;
            #25;
        end
    end

endmodule
