module dor8_k2 (D0, D1, D2, D3, D4, D5, D6, D7, PCK, Z);
  input D0;
  input D1;
  input D2;
  input D3;
  input D4;
  input D5;
  input D6;
  input D7;
  input PCK;
  output Z;

  wire any;

  // the inputs are stable while PCK is high, so the evaluated node is the OR gated by PCK
  or (any, D0, D1, D2, D3, D4, D5, D6, D7);
  and (Z, PCK, any);
endmodule
