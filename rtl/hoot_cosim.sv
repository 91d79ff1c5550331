// HOOT logic for d_cosim

// The d_cosim instance lists each vector from its highest bit down, din first
// among the inputs and dout before dcode among the outputs.
//
// | din      | Signal     | dout     | Signal   | dcode    | Signal     |
// |----------|------------|----------|----------|----------|------------|
// | 20 to 9  | coef[11:0] | 18 to 14 | d1[4:0]  | 16 to 1  | code[15:0] |
// | 8        | rst_n      | 13 to 9  | d2[4:0]  | 0        | valid      |
// | 7        | test       | 8 to 4   | db1[4:0] |          |            |
// | 6        | hold_long  | 3        | ovr      |          |            |
// | 5        | sclk       | 2        | force1   |          |            |
// | 4        | ck_b       | 1        | force2   |          |            |
// | 3        | r1         | 0        | sdo      |          |            |
// | 2        | r2         |          |          |          |            |
// | 1        | tin2       |          |          |          |            |
// | 0        | tin_b      |          |          |          |            |
//
// The outputs take two vectors because the vlnggen shim reads a port with a
// 32-bit shift, so bits above 31 of one vector come out wrong. Verilator
// orders ports by width class and then as declared, so both vectors must stay
// within 17 to 32 bits. The build checks the order that vlnggen took.

module hoot_cosim (
  input  logic [20:0] din,
  output logic [18:0] dout,
  output logic [16:0] dcode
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
    .coef     (din[20:9]),
    .d1       (dout[18:14]),
    .d2       (dout[13:9]),
    .db1      (dout[8:4]),
    .ovr      (dout[3]),
    .force1   (dout[2]),
    .force2   (dout[1]),
    .sdo      (dout[0]),
    .code     (dcode[16:1]),
    .valid    (dcode[0])
  );

endmodule
