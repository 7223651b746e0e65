// Power-up search of the pair's 5-bit bias code.
// From mid-code 16 each step holds a detector reading at code c (sel_a), then
// one at c+1 (sel_b), and moves c by 8, 4, 2 and 1 towards the larger reading.
// A fifth comparison keeps the better of c and c+1, the result is applied in
// cycle 11 and done is raised, so the search ends within 12 clock cycles.

`timescale 1ns / 1ps

module search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dout,
    output logic [4:0] code,
    output logic       sel_a,
    output logic       sel_b,
    output logic       done
);

    localparam logic [4:0] MID_CODE = 5'd16;
    localparam logic [3:0] LAST_CYCLE = 4'd11;

    logic [3:0] cycle;
    logic [4:0] center;
    logic [3:0] step;
    logic [4:0] center_up;
    logic [4:0] center_down;
    logic [4:0] neighbour;

    // step size for the decision at the end of cycles 2, 4, 6 and 8
    always_comb begin
        case (cycle)
            4'd2:    step = 4'd8;
            4'd4:    step = 4'd4;
            4'd6:    step = 4'd2;
            default: step = 4'd1;
        endcase
    end

    // clamped neighbours of the current code
    always_comb begin
        neighbour   = (center == 5'd31) ? 5'd31 : center + 5'd1;
        center_up   = ({1'b0, center} + {2'b00, step} > 6'd31) ? 5'd31 : center + 5'(step);
        center_down = ({1'b0, center} < {2'b00, step}) ? 5'd0 : center - 5'(step);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle  <= 4'd0;
            center <= MID_CODE;
            code   <= MID_CODE;
            sel_a  <= 1'b0;
            sel_b  <= 1'b0;
            done   <= 1'b0;
        end else if (cycle != LAST_CYCLE) begin
            cycle <= cycle + 4'd1;

            if (cycle == 4'd0) begin
                code  <= center;
                sel_a <= 1'b1;
            end else if (cycle[0]) begin
                // second reading of the step, at c+1
                code  <= neighbour;
                sel_a <= 1'b0;
                sel_b <= 1'b1;
            end else if (cycle != 4'd10) begin
                // dout is high when the reading at c+1 was larger
                center <= dout ? center_up : center_down;
                code   <= dout ? center_up : center_down;
                sel_a  <= 1'b1;
                sel_b  <= 1'b0;
            end else begin
                center <= dout ? neighbour : center;
                code   <= dout ? neighbour : center;
                sel_b  <= 1'b0;
                done   <= 1'b1;
            end
        end
    end

endmodule
