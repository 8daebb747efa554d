module order_check(d_in, d_out);
    input wire [1:0] d_in;
    output reg [3:0] d_out;

    initial d_out = 0;

    always @(posedge d_in[0]) d_out <= d_out + 1;
endmodule
