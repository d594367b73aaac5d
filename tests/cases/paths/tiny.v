// ----------------------------------------------------------------------------
// tiny.v : five inputs, three paths from a, in mapped form
// ----------------------------------------------------------------------------

module tiny(a, b, c, d, e, y1, y2, y3);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  input d;
  wire d;
  input e;
  wire e;
  output y1;
  wire y1;
  output y2;
  wire y2;
  output y3;
  wire y3;
  wire _0_;
  wire _1_;
  wire _2_;
  wire _3_;
  wire _4_;
  wp_inv_1 _5_ (
    .A(c),
    .Y(_0_)
  );
  wp_inv_1 _6_ (
    .A(e),
    .Y(_1_)
  );
  wp_nor2_1 _7_ (
    .A(b),
    .B(_0_),
    .Y(_2_)
  );
  wp_nor2_1 _8_ (
    .A(d),
    .B(_1_),
    .Y(_3_)
  );
  wp_nand3_1 _9_ (
    .A(a),
    .B(_2_),
    .C(_3_),
    .Y(y1)
  );
  wp_inv_1 _10_ (
    .A(a),
    .Y(_4_)
  );
  wp_nand2_1 _11_ (
    .A(a),
    .B(_4_),
    .Y(y2)
  );
  wp_inv_1 _12_ (
    .A(a),
    .Y(y3)
  );
endmodule
