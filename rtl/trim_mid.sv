// trim_mid: the trained trim of one slicer from its two verified edges (vref_train_bit's step 4),
// their midpoint taken through the slicer trim's nominal trip curve.
//
// GENERATED FILE: written by scripts/gen_trim_mid.py from
// tests/cases/model/figures_tt.json: its slicer_trip_v, the transistor slicer's trip point against
// its trim at tt.
// Do not edit; run `make trim-mid` after the figures change. The script's text gives the reasons;
// in short:
//   D(t)   = round(16 r(t)), r(t) the trip curve's departure from its line near mid-range, in
//            codes of the trim's step there (the steps grow toward the range's ends)
//   32 t*  = 16 (lo + hi) + D(lo) + D(hi)
//   trim_o = t* rounded to the nearest code, halves away from 0, held inside -64..+63
// With D = 0 (a straight curve) trim_o is the code midpoint, halves away from 0.
// Purely combinational; two of them in each bit's step (the even and the odd slicer).
module trim_mid (
  input  logic signed [6:0] lo_i,    // the lower edge (lowest code of the clean run)
  input  logic signed [6:0] hi_i,    // the upper edge (highest code of the clean run)
  output logic signed [6:0] trim_o
);

  // D(t) in 1/16 of a code, looked up by t + 64 (the code with its sign bit inverted)
  function automatic logic signed [6:0] dev(input logic signed [6:0] t);
    logic [6:0] idx;
    idx = {~t[6], t[5:0]};
    case (idx)
      7'd0  : dev = -7'sd34;  // t -64
      7'd1  : dev = -7'sd32;  // t -63
      7'd2  : dev = -7'sd31;  // t -62
      7'd3  : dev = -7'sd30;  // t -61
      7'd4  : dev = -7'sd29;  // t -60
      7'd5  : dev = -7'sd27;  // t -59
      7'd6  : dev = -7'sd26;  // t -58
      7'd7  : dev = -7'sd25;  // t -57
      7'd8  : dev = -7'sd24;  // t -56
      7'd9  : dev = -7'sd23;  // t -55
      7'd10 : dev = -7'sd21;  // t -54
      7'd11 : dev = -7'sd20;  // t -53
      7'd12 : dev = -7'sd19;  // t -52
      7'd13 : dev = -7'sd18;  // t -51
      7'd14 : dev = -7'sd16;  // t -50
      7'd15 : dev = -7'sd15;  // t -49
      7'd16 : dev = -7'sd14;  // t -48
      7'd17 : dev = -7'sd13;  // t -47
      7'd18 : dev = -7'sd13;  // t -46
      7'd19 : dev = -7'sd12;  // t -45
      7'd20 : dev = -7'sd11;  // t -44
      7'd21 : dev = -7'sd11;  // t -43
      7'd22 : dev = -7'sd10;  // t -42
      7'd23 : dev =  -7'sd9;  // t -41
      7'd24 : dev =  -7'sd8;  // t -40
      7'd25 : dev =  -7'sd8;  // t -39
      7'd26 : dev =  -7'sd7;  // t -38
      7'd27 : dev =  -7'sd6;  // t -37
      7'd28 : dev =  -7'sd6;  // t -36
      7'd29 : dev =  -7'sd5;  // t -35
      7'd30 : dev =  -7'sd4;  // t -34
      7'd31 : dev =  -7'sd4;  // t -33
      7'd32 : dev =  -7'sd3;  // t -32
      7'd33 : dev =  -7'sd3;  // t -31
      7'd34 : dev =  -7'sd3;  // t -30
      7'd35 : dev =  -7'sd3;  // t -29
      7'd36 : dev =  -7'sd2;  // t -28
      7'd37 : dev =  -7'sd2;  // t -27
      7'd38 : dev =  -7'sd2;  // t -26
      7'd39 : dev =  -7'sd2;  // t -25
      7'd40 : dev =  -7'sd2;  // t -24
      7'd41 : dev =  -7'sd2;  // t -23
      7'd42 : dev =  -7'sd2;  // t -22
      7'd43 : dev =  -7'sd1;  // t -21
      7'd44 : dev =  -7'sd1;  // t -20
      7'd45 : dev =  -7'sd1;  // t -19
      7'd46 : dev =  -7'sd1;  // t -18
      7'd47 : dev =  -7'sd1;  // t -17
      7'd48 : dev =  -7'sd1;  // t -16
      7'd49 : dev =  -7'sd1;  // t -15
      7'd50 : dev =   7'sd0;  // t -14
      7'd51 : dev =   7'sd0;  // t -13
      7'd52 : dev =   7'sd0;  // t -12
      7'd53 : dev =   7'sd0;  // t -11
      7'd54 : dev =   7'sd0;  // t -10
      7'd55 : dev =   7'sd0;  // t -9
      7'd56 : dev =   7'sd0;  // t -8
      7'd57 : dev =   7'sd1;  // t -7
      7'd58 : dev =   7'sd1;  // t -6
      7'd59 : dev =   7'sd1;  // t -5
      7'd60 : dev =   7'sd1;  // t -4
      7'd61 : dev =   7'sd1;  // t -3
      7'd62 : dev =   7'sd1;  // t -2
      7'd63 : dev =   7'sd0;  // t -1
      7'd64 : dev =   7'sd0;  // t +0
      7'd65 : dev =  -7'sd1;  // t +1
      7'd66 : dev =  -7'sd1;  // t +2
      7'd67 : dev =  -7'sd1;  // t +3
      7'd68 : dev =  -7'sd1;  // t +4
      7'd69 : dev =  -7'sd1;  // t +5
      7'd70 : dev =  -7'sd1;  // t +6
      7'd71 : dev =  -7'sd1;  // t +7
      7'd72 : dev =   7'sd0;  // t +8
      7'd73 : dev =   7'sd0;  // t +9
      7'd74 : dev =   7'sd0;  // t +10
      7'd75 : dev =   7'sd0;  // t +11
      7'd76 : dev =   7'sd0;  // t +12
      7'd77 : dev =   7'sd0;  // t +13
      7'd78 : dev =   7'sd0;  // t +14
      7'd79 : dev =   7'sd1;  // t +15
      7'd80 : dev =   7'sd1;  // t +16
      7'd81 : dev =   7'sd1;  // t +17
      7'd82 : dev =   7'sd1;  // t +18
      7'd83 : dev =   7'sd1;  // t +19
      7'd84 : dev =   7'sd1;  // t +20
      7'd85 : dev =   7'sd2;  // t +21
      7'd86 : dev =   7'sd2;  // t +22
      7'd87 : dev =   7'sd2;  // t +23
      7'd88 : dev =   7'sd2;  // t +24
      7'd89 : dev =   7'sd2;  // t +25
      7'd90 : dev =   7'sd2;  // t +26
      7'd91 : dev =   7'sd2;  // t +27
      7'd92 : dev =   7'sd3;  // t +28
      7'd93 : dev =   7'sd3;  // t +29
      7'd94 : dev =   7'sd3;  // t +30
      7'd95 : dev =   7'sd3;  // t +31
      7'd96 : dev =   7'sd4;  // t +32
      7'd97 : dev =   7'sd4;  // t +33
      7'd98 : dev =   7'sd5;  // t +34
      7'd99 : dev =   7'sd6;  // t +35
      7'd100: dev =   7'sd6;  // t +36
      7'd101: dev =   7'sd7;  // t +37
      7'd102: dev =   7'sd8;  // t +38
      7'd103: dev =   7'sd8;  // t +39
      7'd104: dev =   7'sd9;  // t +40
      7'd105: dev =  7'sd10;  // t +41
      7'd106: dev =  7'sd11;  // t +42
      7'd107: dev =  7'sd11;  // t +43
      7'd108: dev =  7'sd12;  // t +44
      7'd109: dev =  7'sd13;  // t +45
      7'd110: dev =  7'sd13;  // t +46
      7'd111: dev =  7'sd14;  // t +47
      7'd112: dev =  7'sd15;  // t +48
      7'd113: dev =  7'sd16;  // t +49
      7'd114: dev =  7'sd18;  // t +50
      7'd115: dev =  7'sd19;  // t +51
      7'd116: dev =  7'sd20;  // t +52
      7'd117: dev =  7'sd21;  // t +53
      7'd118: dev =  7'sd22;  // t +54
      7'd119: dev =  7'sd24;  // t +55
      7'd120: dev =  7'sd25;  // t +56
      7'd121: dev =  7'sd26;  // t +57
      7'd122: dev =  7'sd27;  // t +58
      7'd123: dev =  7'sd29;  // t +59
      7'd124: dev =  7'sd30;  // t +60
      7'd125: dev =  7'sd31;  // t +61
      7'd126: dev =  7'sd32;  // t +62
      7'd127: dev =  7'sd33;  // t +63
      default: dev = 7'sd0;
    endcase
  endfunction

  logic signed [12:0] lo13, hi13, dlo13, dhi13, s32, q13;
  logic signed [6:0]  dlo, dhi;

  assign dlo   = dev(lo_i);
  assign dhi   = dev(hi_i);
  assign lo13  = {{6{lo_i[6]}}, lo_i};
  assign hi13  = {{6{hi_i[6]}}, hi_i};
  assign dlo13 = {{6{dlo[6]}}, dlo};
  assign dhi13 = {{6{dhi[6]}}, dhi};
  // 32 t*: at most 16 x 126 + 2 x 63 = 2142 in size, inside 13 bits
  assign s32   = (lo13 <<< 4) + (hi13 <<< 4) + dlo13 + dhi13;
  // halves away from 0: +16 then floor for s32 >= 0; +15 then floor for s32 < 0
  assign q13   = (s32 + (s32[12] ? 13'sd15 : 13'sd16)) >>> 5;
  assign trim_o = (q13 > 13'sd63)  ? 7'sd63 :
                  (q13 < -13'sd64) ? 7'b1000000 : q13[6:0];

endmodule
