// Controller with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module controller_cosim (
    input  logic [13:0] in,   // rst_n trig_top trig_min ready decision skip bias_ready code_load code_in[4:0] vc_low
    output logic [6:0]  out   // wake harvest code[4:0]
);

  controller core (
      .rst_n(in[13]),
      .trig_top(in[12]),
      .trig_min(in[11]),
      .ready(in[10]),
      .decision(in[9]),
      .skip(in[8]),
      .bias_ready(in[7]),
      .code_load(in[6]),
      .code_in(in[5:1]),
      .vc_low(in[0]),
      .wake(out[6]),
      .harvest(out[5]),
      .code(out[4:0])
  );

endmodule
