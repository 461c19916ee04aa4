// trim_mid_tb: trim_mid alone, in Icarus, for its pytest cases (tests/test_trim_mid.py). Every
// pair of codes lo, hi in -64..+63 (both orders, 16384 pairs) through the module, one pair a
// time step; prints `lo hi trim` for each, then `trim_mid_end = 1`.
`timescale 1ps/1ps
module trim_mid_tb;
  logic signed [6:0] lo, hi, trim;
  int a, b;

  trim_mid u_mid (.lo_i(lo), .hi_i(hi), .trim_o(trim));

  initial begin
    for (a = -64; a <= 63; a++) begin
      for (b = -64; b <= 63; b++) begin
        lo = 7'(a);
        hi = 7'(b);
        #1;
        $display("%0d %0d %0d", a, b, trim);
      end
    end
    $display("trim_mid_end = 1");
    $finish;
  end
endmodule
