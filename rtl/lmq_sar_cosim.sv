// d_cosim wrapper with one vector each way, because vlnggen orders scalar
// ports by its own rules. The first bit of each vector is the first node
// listed on the d_cosim instance.
module lmq_sar_cosim (
  input  logic [2:0]  sense,
  output logic [11:0] drive
);

  lmq_sar sar (
    .clk  (sense[2]),
    .en   (sense[1]),
    .cmp  (sense[0]),
    .trim (drive[11:6]),
    .half (drive[5]),
    .cal  (drive[4]),
    .rst  (drive[3]),
    .park (drive[2]),
    .az   (drive[1]),
    .done (drive[0])
  );

endmodule
