// Photon counters
`timescale 1ns / 1ps

module photon_counters (
    input  logic        EVT,
    input  logic [3:0]  ADDR,
    input  logic        RST_N,
    input  logic [3:0]  RD_SEL,
    output logic [15:0] RD_DATA
);

  localparam int PIXELS = 16;
  localparam logic [15:0] FULL = 16'hFFFF;

  logic                    evt_inverted;
  logic [PIXELS-1:0]       selected;
  logic [PIXELS-1:0]       counter_clock;
  logic [PIXELS-1:0][15:0] count;

  // count on the EVT falling edge
  assign evt_inverted = ~EVT;

  // One clock gate per counter replaces an address decode in front of every counter's D input. Its latch
  // closes as EVT falls, so the decode needs only the ADDR valid time before the fall, and ADDR may change
  // as soon as the gate has closed.
  for (genvar pixel = 0; pixel < PIXELS; pixel++) begin : gen_counter
    assign selected[pixel] = (ADDR == pixel);

    clock_gate gate (
        .clock  (evt_inverted),
        .enable (selected[pixel]),
        .gated  (counter_clock[pixel])
    );

    always_ff @(posedge counter_clock[pixel] or negedge RST_N) begin
      if (!RST_N) count[pixel] <= '0;
      else if (count[pixel] != FULL) count[pixel] <= count[pixel] + 16'd1;
    end
  end

  // read while the column is idle
  assign RD_DATA = count[RD_SEL];

endmodule

// Latch-based clock gate
module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  // Use the kit's integrated gate, which the flow times as a clock gate.
  sg13g2_lgcp_1 cell (.CLK(clock), .GATE(enable), .GCLK(gated));
`else
  logic enable_held;

  always_latch begin
    if (!clock) enable_held = enable;
  end

  assign gated = clock & enable_held;
`endif

endmodule
