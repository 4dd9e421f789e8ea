module lbbit_1 (A, B, EQI, G, EQO);
  input A;
  input B;
  input EQI;
  output G;
  output EQO;

  wire an;
  wire bn;
  wire lt;
  wire gt;
  wire eql;
  wire gn;
  wire eqn;

  not (an, A);
  not (bn, B);
  nor (lt, A, bn);
  nor (gt, an, B);
  nor (eql, lt, gt);
  nand (gn, lt, EQI);
  not (G, gn);
  nand (eqn, eql, EQI);
  not (EQO, eqn);
endmodule
