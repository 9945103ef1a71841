// One of each written cell
module top (a, b, y, z);
  input a, b;
  output y, z;
  INV_S inverter (.A(a), .Y(y));
  XOR2_S xor_gate (.A(a), .B(b), .Y(z));
endmodule
