// -----------------------------------------------------------------------------
// nanbgr_testctl.sv: serial test-mode controller of the test mux
// -----------------------------------------------------------------------------

module nanbgr_testctl (
    input  logic       tck,
    input  logic       tdi,
    input  logic       ten,
    input  logic       rst_n,
    output logic [3:0] tsel
);

    localparam logic [15:0] KEY        = 16'hA53C;
    localparam int          FRAME_BITS = 24;
    localparam logic [2:0]  GAP_CYCLES = 3'd4;

    logic [23:0] frame;
    logic [4:0]  count;
    logic [3:0]  target;
    logic [2:0]  gap;

    // Frame decode
    logic       frame_end;
    logic       frame_valid;
    logic [2:0] node;
    logic [3:0] decoded;

    assign frame_end   = !ten && (count != 5'd0);
    assign frame_valid = (count == FRAME_BITS) && (frame[23:8] == KEY);
    assign node        = frame[2:0];

    always_comb begin
        decoded = 4'b0000;
        if (frame_valid) begin
            case (node)
                3'd1:    decoded = 4'b0001;
                3'd2:    decoded = 4'b0010;
                3'd3:    decoded = 4'b0100;
                3'd4:    decoded = 4'b1000;
                default: decoded = 4'b0000;
            endcase
        end
    end

    // Shift in, first bit ends up as frame[23]
    // The count sticks at 31, so a frame of any length above 24 is refused.
    always_ff @(posedge tck or negedge rst_n) begin
        if (!rst_n) begin
            frame <= '0;
            count <= '0;
        end else if (ten) begin
            frame <= {frame[22:0], tdi};
            if (count != 5'd31)
                count <= count + 5'd1;
        end else begin
            count <= '0;
        end
    end

    // Select with break-before-make
    // Every frame end drops tsel at once and applies the new select GAP_CYCLES
    // edges later, because a shifter takes up to 195 ns to turn off.
    always_ff @(posedge tck or negedge rst_n) begin
        if (!rst_n) begin
            tsel   <= '0;
            target <= '0;
            gap    <= '0;
        end else if (frame_end) begin
            tsel   <= '0;
            target <= decoded;
            gap    <= GAP_CYCLES;
        end else if (gap != 3'd0) begin
            gap <= gap - 3'd1;
            if (gap == 3'd1)
                tsel <= target;
        end
    end

endmodule
