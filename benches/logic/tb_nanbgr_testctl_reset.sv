// -----------------------------------------------------------------------------
// tb_nanbgr_testctl_reset.sv: unknown outputs of the controller after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_nanbgr_testctl_reset;

    localparam realtime     PERIOD = 100ns;
    localparam logic [15:0] KEY    = 16'hA53C;

    // Inputs start unknown, as they are while VDDL ramps
    logic       tck;
    logic       tdi;
    logic       ten;
    logic       rst_n;
    logic [3:0] tsel;

    int unknowns = 0;
    int samples  = 0;

    nanbgr_testctl dut (.tck, .tdi, .ten, .rst_n, .tsel);

    task automatic sample();
        samples++;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (tsel[bit_index] !== 1'b0 && tsel[bit_index] !== 1'b1) begin
                unknowns++;
                $display("%t tsel[%0d] is %b", $realtime, bit_index, tsel[bit_index]);
            end
    endtask

    task automatic clock(input int count);
        repeat (count) begin
            #(PERIOD / 2) tck = 1'b1;
            #(PERIOD / 2) tck = 1'b0;
            sample();
        end
    endtask

    initial begin
        // Reset without a clock
        #10 rst_n = 1'b0;
        #10 sample();

        // Clock under reset, ten and tdi still unknown
        tck = 1'b0;
        clock(4);

        // Released with ten low and tdi unknown
        ten = 1'b0;
        clock(2);
        rst_n = 1'b1;
        clock(10);

        // One frame to VREF, then the gap and the select
        for (int bit_index = 23; bit_index >= 0; bit_index--) begin
            ten = 1'b1;
            tdi = bit_index >= 8 ? KEY[bit_index - 8] : (bit_index == 0);
            clock(1);
        end
        ten = 1'b0;
        tdi = 1'bx;
        clock(10);

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
