// Photon counters for d_cosim
`timescale 1ns / 1ps

// d_cosim binds one input and one output vector, most significant bit first in the instance's node lists.
module photon_counters_cosim (
    input  logic [9:0]  inputs,
    output logic [15:0] outputs
);

  photon_counters counters (
      .EVT    (inputs[9]),
      .ADDR   (inputs[8:5]),
      .RST_N  (inputs[4]),
      .RD_SEL (inputs[3:0]),
      .RD_DATA(outputs)
  );

endmodule
