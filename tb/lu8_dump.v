// ------------------------------------------------------------------------------
// lu8_dump.v  Waveform dump of the lu8 testbench for power
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module lu8_dump;

    reg [8*512-1:0] path;

    // Every level under the device, so that the power tool sees each cell pin
    initial begin
        if (!$value$plusargs("vcd=%s", path))
            path = "lu8.vcd";
        $dumpfile(path);
        $dumpvars(0, lu8_tb.dut);
    end

endmodule
