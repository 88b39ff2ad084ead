`timescale 1ns/1ps

module drs_nclbit_1 (D0, D1, KI, Q0, Q1, KO);
  input D0, D1, KI;
  output reg Q0, Q1;
  output KO;

  // each rail is a C-element of its data input and KI, and treats x as the
  // drs_th22_1 model does: an unknown input makes the rail unknown unless every
  // value it could take leaves the rail as it is
  always @(D0 or KI)
    case ({D0, KI})
      2'b11: Q0 = 1'b1;
      2'b00: Q0 = 1'b0;
      2'b01, 2'b10: ;
      default:
        if ((D0 !== 1'b0 && KI !== 1'b0 && Q0 !== 1'b1) || (D0 !== 1'b1 && KI !== 1'b1 && Q0 !== 1'b0))
          Q0 = 1'bx;
    endcase

  always @(D1 or KI)
    case ({D1, KI})
      2'b11: Q1 = 1'b1;
      2'b00: Q1 = 1'b0;
      2'b01, 2'b10: ;
      default:
        if ((D1 !== 1'b0 && KI !== 1'b0 && Q1 !== 1'b1) || (D1 !== 1'b1 && KI !== 1'b1 && Q1 !== 1'b0))
          Q1 = 1'bx;
    endcase

  assign KO = ~(Q0 | Q1);
endmodule
