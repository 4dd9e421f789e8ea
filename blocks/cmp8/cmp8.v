module cmp8 (ck, a, b, lt, eq);
  input ck;
  input [7:0] a;
  input [7:0] b;
  output lt;
  output eq;

  wire pck;
  wire z;
  wire [8:1] g;
  wire [8:1] eq_in;

  // EQ chain from the most significant slice down; eq_in[i] is EQ_i of the paper
  assign eq_in[8] = 1'b1;

  lbbit_1 slice8 (.A(a[7]), .B(b[7]), .EQI(eq_in[8]), .G(g[8]), .EQO(eq_in[7]));
  lbbit_1 slice7 (.A(a[6]), .B(b[6]), .EQI(eq_in[7]), .G(g[7]), .EQO(eq_in[6]));
  lbbit_1 slice6 (.A(a[5]), .B(b[5]), .EQI(eq_in[6]), .G(g[6]), .EQO(eq_in[5]));
  lbbit_1 slice5 (.A(a[4]), .B(b[4]), .EQI(eq_in[5]), .G(g[5]), .EQO(eq_in[4]));
  lbbit_1 slice4 (.A(a[3]), .B(b[3]), .EQI(eq_in[4]), .G(g[4]), .EQO(eq_in[3]));
  lbbit_1 slice3 (.A(a[2]), .B(b[2]), .EQI(eq_in[3]), .G(g[3]), .EQO(eq_in[2]));
  lbbit_1 slice2 (.A(a[1]), .B(b[1]), .EQI(eq_in[2]), .G(g[2]), .EQO(eq_in[1]));
  lbbit_1 slice1 (.A(a[0]), .B(b[0]), .EQI(eq_in[1]), .G(g[1]), .EQO(eq));

  ckpd_4 driver (.CK(ck), .PCK(pck));

  dor8_k2 gate (.D0(g[1]), .D1(g[2]), .D2(g[3]), .D3(g[4]), .D4(g[5]), .D5(g[6]), .D6(g[7]), .D7(g[8]),
                .PCK(pck), .Z(z));

  // GN shares the clock leaf with the driver, so the latch is open while the gate evaluates
  dlatn_1 capture (.D(z), .GN(ck), .Q(lt));
endmodule
