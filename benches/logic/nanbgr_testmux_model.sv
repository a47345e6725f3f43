// -----------------------------------------------------------------------------
// nanbgr_testmux_model.sv: behavioural test mux with shifter delays
// -----------------------------------------------------------------------------

module nanbgr_testmux_model #(
    parameter realtime ON_NS  = 0,
    parameter realtime OFF_NS = 195
) (
    input  logic [3:0] tsel,
    output int         pin_node,
    output int         joined,
    output int         unknown
);

    // Node numbers as the frame names them
    localparam int NODE_OFF = 0;

    logic [3:0] closed = 4'b0000;

    // Switch delays
    // A gate closes as its select rises and opens 195 ns after it falls, the
    // slowest shifter (ss, -40 C), which is the worst case for a join.
    for (genvar index = 0; index < 4; index++) begin : gates
        always @(posedge tsel[index]) closed[index] <= #(ON_NS * 1ns) 1'b1;
        always @(negedge tsel[index]) closed[index] <= #(OFF_NS * 1ns) 1'b0;
    end

    // Pin and faults
    initial begin
        pin_node = NODE_OFF;
        joined   = 0;
        unknown  = 0;
    end

    always @(tsel) begin
        if ($isunknown(tsel))
            unknown++;
    end

    always @(closed) begin
        case (closed)
            4'b0000: pin_node = NODE_OFF;
            4'b0001: pin_node = 1;
            4'b0010: pin_node = 2;
            4'b0100: pin_node = 3;
            4'b1000: pin_node = 4;
            default: begin
                pin_node = -1;
                joined++;
                $display("%t mux: nodes joined, gates closed %b", $realtime, closed);
            end
        endcase
    end

endmodule
