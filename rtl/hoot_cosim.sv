// HOOT logic for d_cosim

// The d_cosim instance lists each vector from its highest bit down, so the
// first node in its input list is din[8] and the first output is dout[18].
//
// | din  | Signal    | dout     | Signal   |
// |------|-----------|----------|----------|
// | 8    | rst_n     | 18 to 14 | d1[4:0]  |
// | 7    | test      | 13 to 9  | d2[4:0]  |
// | 6    | hold_long | 8 to 4   | db1[4:0] |
// | 5    | sclk      | 3        | ovr      |
// | 4    | ck_b      | 2        | force1   |
// | 3    | r1        | 1        | force2   |
// | 2    | r2        | 0        | sdo      |
// | 1    | tin2      |          |          |
// | 0    | tin_b     |          |          |

module hoot_cosim (
  input  logic [8:0]  din,
  output logic [18:0] dout
);

  hoot_logic core (
    .rst_n    (din[8]),
    .test     (din[7]),
    .hold_long(din[6]),
    .sclk     (din[5]),
    .ck_b     (din[4]),
    .r1       (din[3]),
    .r2       (din[2]),
    .tin2     (din[1]),
    .tin_b    (din[0]),
    .d1       (dout[18:14]),
    .d2       (dout[13:9]),
    .db1      (dout[8:4]),
    .ovr      (dout[3]),
    .force1   (dout[2]),
    .force2   (dout[1]),
    .sdo      (dout[0])
  );

endmodule
