module ckpd_4 (CK, PCK);
  input CK;
  output PCK;

  not (PCK, CK);
endmodule
