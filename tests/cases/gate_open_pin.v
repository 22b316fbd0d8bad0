module toy(q, a, b, clk);
  output q;
  input a;
  input b;
  input clk;
  wire [1:0] n;
  sky130_fd_sc_hd__and2_0 _1_ (
    .A(a),
    .B(b),
    .X(n[0])
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(n[0]),
    .Q(q)
  );
endmodule
