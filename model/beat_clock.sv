// beat clock

`timescale 1ns / 1ps

// 5 MHz, 50% duty, first rise at 10 ns, as in the transistor benches
module beat_clock (
    output logic bclk
);

    initial begin
        bclk = 1'b0;
        #10.0;
        forever begin
            bclk = 1'b1;
            #100.0 bclk = 1'b0;
            #100.0;
        end
    end

endmodule
