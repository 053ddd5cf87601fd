// sinc3 decimator by RATIO (32 in the product) for the modulator bitstream
module sinc3 #(
    parameter int WIDTH = 16,
    parameter int RATIO = 32
) (
    input  logic             clk,
    input  logic             rstn,
    input  logic             din,
    output logic [WIDTH-1:0] dout,
    output logic             valid
);

    // integrators wrap modulo 2^WIDTH; the combs undo the wrap as long as the
    // full-scale output RATIO ** 3 fits in WIDTH bits (32 ** 3 = 32768 in 16)
    logic [WIDTH-1:0] integ1, integ2, integ3;
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] comb1, comb2, comb3;
    logic [$clog2(RATIO)-1:0] count;

    assign comb1 = integ3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    // integrators at the modulator rate
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
        end else begin
            integ1 <= integ1 + WIDTH'(din);
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
        end
    end

    // combs at the output rate; the phase counter wraps at RATIO, which need
    // not be a power of two
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            count  <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            dout   <= '0;
            valid  <= 1'b0;
        end else begin
            count <= (count == RATIO - 1) ? '0 : count + 1'b1;
            valid <= 1'b0;
            if (count == RATIO - 1) begin
                delay1 <= integ3;
                delay2 <= comb1;
                delay3 <= comb2;
                dout   <= comb3;
                valid  <= 1'b1;
            end
        end
    end

endmodule
