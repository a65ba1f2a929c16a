// d_cosim wrapper with one vector each way, because vlnggen orders scalar
// ports by its own rules. The first bit of each vector is the first node
// listed on the d_cosim instance.
//
// d_cosim drives 0 until the logic is first evaluated, so every output that
// idles at 1 (trim5, cal, rst, park, az) leaves here inverted and is restored
// by an inverting kit cell in lmq_sar.
module lmq_sar_cosim (
  input  logic [2:0]  sense,
  output logic [11:0] drive
);

  logic [5:0] trim;
  logic       half, cal, rst, park, az, done;

  lmq_sar sar (
    .clk  (sense[2]),
    .en   (sense[1]),
    .cmp  (sense[0]),
    .trim (trim),
    .half (half),
    .cal  (cal),
    .rst  (rst),
    .park (park),
    .az   (az),
    .done (done)
  );

  assign drive = {!trim[5], trim[4:0], half, !cal, !rst, !park, !az, done};

endmodule
