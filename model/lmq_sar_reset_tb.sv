`timescale 1ns/1ps

module lmq_sar_reset_tb;

  localparam int UNITS = 3;

  // one sar with its clock running, one with it stopped low, one stopped high
  logic [UNITS-1:0] clk;
  logic             en;
  logic             cmp;
  logic [5:0]       trim [UNITS];
  logic             half [UNITS], cal [UNITS], rst [UNITS], park [UNITS], az [UNITS], done [UNITS];

  for (genvar unit = 0; unit < UNITS; unit++) begin : sars
    lmq_sar sar (
      .clk  (clk[unit]),
      .en   (en),
      .cmp  (cmp),
      .trim (trim[unit]),
      .half (half[unit]),
      .cal  (cal[unit]),
      .rst  (rst[unit]),
      .park (park[unit]),
      .az   (az[unit]),
      .done (done[unit])
    );
  end

  // clk[0] rises at 5 ns + k * 10 ns
  initial begin
    clk = 3'b100;
    forever begin
      #5 clk[0] = 1'b1;
      #5 clk[0] = 1'b0;
    end
  end

  int total = 0;

  // every output bit of every sar must read 0 or 1
  task automatic check_point(input string name);
    int unknown;
    logic [11:0] outputs;
    unknown = 0;
    for (int unit = 0; unit < UNITS; unit++) begin
      outputs = {trim[unit], half[unit], cal[unit], rst[unit], park[unit], az[unit], done[unit]};
      for (int index = 0; index < 12; index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
          unknown++;
    end
    total += unknown;
    $display("reset %s unknown %0d of %0d", name, unknown, 12 * UNITS);
  endtask

  initial begin
    cmp = 1'b0;
    en  = 1'b0;

    // first time point after en is driven low
    #0.001 check_point("start");
    #4.5   check_point("before_first_edge");
    #1.0   check_point("after_first_edge");

    // en rises 3 ns before an edge
    #5.499 en = 1'b1;
    #0.001 check_point("en_high");
    #3.0   check_point("first_edge");
    #10.0  check_point("second_edge");
    #10.0  check_point("third_edge");
    #100.0 check_point("en_high_120ns");

    $display("summary unknown %0d", total);
    $finish;
  end

endmodule
