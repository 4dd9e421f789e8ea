module dlatn_1 (D, GN, Q);
  input D;
  input GN;
  output Q;

  reg state;

  always @(D or GN)
    if (!GN)
      state = D;

  buf (Q, state);
endmodule
