// -----------------------------------------------------------------------------
// tb_nanbgr_testctl.sv: self-checking testbench of the test-mode controller
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_nanbgr_testctl;

    localparam realtime     PERIOD = 100ns;
    localparam logic [15:0] KEY    = 16'hA53C;
    localparam int          GAP    = 4;
    localparam int          VREF   = 1;
    localparam int          VREG   = 2;
    localparam int          VBE    = 3;
    localparam int          VPTAT  = 4;

    logic       tck   = 1'b0;
    logic       tdi   = 1'b0;
    logic       ten   = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] tsel;
    int         pin_node;
    int         joined;
    int         unknown;

    logic [23:0] cut_frame;

    int failures = 0;
    int checks   = 0;
    int gaps     = 0;

    nanbgr_testctl dut (.tck, .tdi, .ten, .rst_n, .tsel);

    nanbgr_testmux_model mux (.tsel, .pin_node, .joined, .unknown);

    always #(PERIOD / 2) tck = !tck;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("%t FAIL %s", $realtime, what);
        end
    endtask

    function automatic logic [3:0] one_hot(input int node);
        case (node)
            VREF:    return 4'b0001;
            VREG:    return 4'b0010;
            VBE:     return 4'b0100;
            VPTAT:   return 4'b1000;
            default: return 4'b0000;
        endcase
    endfunction

    // Select monitor
    // Every rise of tsel from all low must follow GAP full periods of all low,
    // and tsel may never hold two bits or move from one node to another.
    logic [3:0] last_tsel = 4'b0000;
    realtime    low_since = 0;
    bit         watching  = 1'b0;

    always @(tsel) begin
        if (watching) begin
            if ($isunknown(tsel))
                check(1'b0, $sformatf("tsel unknown: %b", tsel));
            else if ($countones(tsel) > 1)
                check(1'b0, $sformatf("tsel holds two selects: %b", tsel));
            else if (tsel != 4'b0000 && last_tsel != 4'b0000)
                check(1'b0, $sformatf("tsel moved from %b to %b without a gap", last_tsel, tsel));
            else if (tsel != 4'b0000) begin
                gaps++;
                check($realtime - low_since >= GAP * PERIOD,
                      $sformatf("gap before tsel %b lasted %0t", tsel, $realtime - low_since));
            end
        end
        if (tsel == 4'b0000 && last_tsel != 4'b0000)
            low_since = $realtime;
        last_tsel = tsel;
    end

    // -------------------------------------------------------------------------
    // Tester
    // -------------------------------------------------------------------------

    // The tester drives tdi and ten on the falling edge, first bit first.
    task automatic shift(input logic [63:0] word, input int length);
        for (int bit_index = length - 1; bit_index >= 0; bit_index--) begin
            @(negedge tck);
            ten = 1'b1;
            tdi = word[bit_index];
        end
        @(negedge tck);
        ten = 1'b0;
        tdi = 1'b0;
    endtask

    function automatic logic [23:0] frame(input int node, input logic [4:0] spare = 5'b00000);
        return {KEY, spare, 3'(node)};
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(negedge tck);
    endtask

    // Frame end, then the gap, then the select and the pin
    task automatic expect_node(input int node, input string what);
        cycles(1);
        check(tsel === 4'b0000, $sformatf("%s: tsel %b one cycle after the frame end", what, tsel));
        cycles(GAP - 2);
        check(tsel === 4'b0000, $sformatf("%s: tsel %b before the gap ended", what, tsel));
        cycles(2);
        check(tsel === one_hot(node), $sformatf("%s: tsel %b, expected %b", what, tsel, one_hot(node)));
        check(pin_node == node, $sformatf("%s: pin on node %0d, expected %0d", what, pin_node, node));
    endtask

    task automatic select(input int node);
        shift(frame(node), 24);
        expect_node(node, $sformatf("select %0d", node));
    endtask

    task automatic short_frame(input int length);
        select(VREG);
        shift(64'(frame(VBE)), length);
        expect_node(0, $sformatf("last %0d bits of a frame", length));
    endtask

    task automatic long_frame(input int extra);
        select(VREG);
        shift({40'hFF_FFFF_FFFF, frame(VPTAT)}, 24 + extra);
        expect_node(0, $sformatf("valid frame after %0d extra bits", extra));
    endtask

    // -------------------------------------------------------------------------
    // Tests
    // -------------------------------------------------------------------------

    initial begin
        #1 rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        watching = 1'b1;
        cycles(2);
        check(tsel === 4'b0000, $sformatf("tsel %b after reset", tsel));

        // Valid frames, spare bits varied
        for (int node = 0; node < 8; node++) begin
            shift(frame(node, 5'(7 * node + 3)), 24);
            expect_node(node < 5 ? node : 0, $sformatf("frame with node code %0d", node));
        end

        // Every node after every other
        for (int from = VREF; from <= VPTAT; from++)
            for (int to = VREF; to <= VPTAT; to++) begin
                select(from);
                select(to);
            end

        // Back-to-back frames, ten low for one edge
        // Each select lands while the next frame is shifted, so only the
        // monitor sees it.
        for (int node = VREF; node <= VPTAT; node++)
            shift(frame(node), 24);
        for (int node = VPTAT; node >= VREF; node--)
            shift(frame(node), 24);
        expect_node(VREF, "last of the back-to-back frames");

        // Wrong keys, one bit off each, then none and all ones
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            select(VREF);
            shift({KEY ^ (16'd1 << bit_index), 5'b00000, 3'd2}, 24);
            expect_node(0, $sformatf("key with bit %0d inverted", bit_index));
        end
        select(VBE);
        shift({16'h0000, 8'd3}, 24);
        expect_node(0, "key of zeros");
        select(VBE);
        shift({16'hFFFF, 8'd3}, 24);
        expect_node(0, "key of ones");

        // Short frames: the tail of a valid frame, and its head
        short_frame(1);
        short_frame(3);
        short_frame(16);
        short_frame(23);
        select(VREG);
        shift(64'(frame(VBE) >> 1), 23);
        expect_node(0, "first 23 bits of a frame");

        // Long frames: a valid frame after extra bits
        // 32 extra bits would pass a five-bit count that wraps.
        long_frame(1);
        long_frame(7);
        long_frame(8);
        long_frame(24);
        long_frame(32);
        select(VREG);
        shift({frame(VPTAT), frame(VPTAT)}, 48);
        expect_node(0, "two frames without a frame end");

        // Reset in mid-frame: the 14 bits after it are a short frame
        select(VREG);
        cut_frame = frame(VBE);
        for (int bit_index = 23; bit_index >= 14; bit_index--) begin
            @(negedge tck);
            ten = 1'b1;
            tdi = cut_frame[bit_index];
        end
        #(PERIOD / 4) rst_n = 1'b0;
        #1 check(tsel === 4'b0000, $sformatf("tsel %b 1 ns after rst_n fell", tsel));
        #(PERIOD / 2) rst_n = 1'b1;
        shift(64'(cut_frame), 14);
        expect_node(0, "frame cut by rst_n");
        select(VBE);

        // Reset in the gap drops the pending select
        shift(frame(VPTAT), 24);
        cycles(2);
        rst_n = 1'b0;
        cycles(1);
        rst_n = 1'b1;
        cycles(3 * GAP);
        check(tsel === 4'b0000, $sformatf("tsel %b after rst_n in the gap", tsel));

        // Frames while rst_n is held low
        rst_n = 1'b0;
        shift(frame(VREF), 24);
        cycles(2 * GAP);
        check(tsel === 4'b0000, $sformatf("tsel %b after a frame under reset", tsel));
        rst_n = 1'b1;
        select(VPTAT);

        // Off frame
        select(0);

        cycles(10);
        check(joined == 0, $sformatf("mux joined two nodes %0d times", joined));
        check(unknown == 0, $sformatf("mux saw an unknown select %0d times", unknown));
        check(gaps >= 60, $sformatf("only %0d selects seen by the monitor", gaps));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog
    initial begin
        #5ms;
        $display("watchdog: testbench did not finish");
        $fatal(1);
    end

endmodule
