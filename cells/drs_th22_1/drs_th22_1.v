`timescale 1ns/1ps

module drs_th22_1 (A, B, Y);
  input A, B;
  output reg Y;

  // an unknown input makes Y unknown unless every value it could take leaves Y
  // as it is, which is how a C-element primitive treats x
  always @(A or B)
    case ({A, B})
      2'b11: Y = 1'b1;
      2'b00: Y = 1'b0;
      2'b01, 2'b10: ;
      default:
        if ((A !== 1'b0 && B !== 1'b0 && Y !== 1'b1) || (A !== 1'b1 && B !== 1'b1 && Y !== 1'b0))
          Y = 1'bx;
    endcase
endmodule
