// Photon counter testbench
`timescale 1ns / 1ps

module photon_counters_tb;

  // column timing contract, minimum values (ns)
  localparam real EVT_HIGH = 1.5;
  localparam real EVT_LOW = 1.0;
  localparam real EVT_PERIOD = 4.0;
  localparam real ADDR_VALID = 1.2;
  localparam real ADDR_HOLD = 1.0;

  localparam int PIXELS = 16;
  localparam int FULL = 65535;
  localparam int MAX_EVENTS = 1 << 20;

  logic        evt = 1'b0;
  logic [3:0]  addr = 4'bx;
  logic        rst_n = 1'b1;
  logic [3:0]  rd_sel = 4'd0;
  logic [15:0] rd_data;

  photon_counters dut (
      .EVT    (evt),
      .ADDR   (addr),
      .RST_N  (rst_n),
      .RD_SEL (rd_sel),
      .RD_DATA(rd_data)
  );

  int events [MAX_EVENTS];
  int model_counts [PIXELS];
  int count_lines = 0;
  int expected [PIXELS];
  int mismatches = 0;
  int addresses_checked = 0;
  int reset_unknown_bits = 0;
  int event_count = 0;
  bit long_high = 0;

  // Read one hex value a line after the // comment lines, and stop on anything else.
  task automatic read_hex(input string path, input int largest, input bit to_counts, output int count);
    int file;
    logic [31:0] value;
    string line, rest;
    count = 0;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: can't open %s", path);
      $fatal(1);
    end
    while ($fgets(line, file)) begin
      if (line.len() >= 2 && line.substr(0, 1) == "//") continue;
      rest = "";
      if ($sscanf(line, "%h%s", value, rest) != 1 || $isunknown(value) || value > largest) begin
        $display("error: %s entry %0d is not a hex value from 0 to %0h: %s", path, count + 1, largest, line);
        $fatal(1);
      end
      if (count == (to_counts ? PIXELS : MAX_EVENTS)) begin
        $display("error: %s holds more than %0d entries", path, count);
        $fatal(1);
      end
      if (to_counts) model_counts[count] = value;
      else events[count] = value;
      count++;
    end
    $fclose(file);
  endtask

  // One event with the contract's minimum times. Events alternate between the shortest high time and the
  // shortest low time, each at the shortest period, and ADDR is unknown outside its valid window.
  task automatic pulse(input logic [3:0] address);
    real high;
    high = long_high ? EVT_PERIOD - EVT_LOW : EVT_HIGH;
    long_high = !long_high;
    evt = 1'b1;
    #(high - ADDR_VALID) addr = address;
    #(ADDR_VALID) evt = 1'b0;
    #(ADDR_HOLD) addr = 4'bx;
    #(EVT_PERIOD - high - ADDR_HOLD);
    if (address < PIXELS && expected[address] < FULL) expected[address]++;
  endtask

  // read one counter while the column is idle
  task automatic read(input int address, output logic [15:0] value);
    rd_sel = address[3:0];
    #2 value = rd_data;
  endtask

  // compare every counter with its expected count
  task automatic check_all(input string name);
    logic [15:0] value;
    for (int address = 0; address < PIXELS; address++) begin
      read(address, value);
      if (value !== expected[address][15:0]) begin
        mismatches++;
        $display("MISS %s: address %0d expected %0d read %0d", name, address, expected[address], value);
      end
    end
  endtask

  // pulse the reset, then read every counter for unknown bits and zero
  task automatic reset_counters(input string name);
    logic [15:0] value;
    #5 rst_n = 1'b0;
    #5 rst_n = 1'b1;
    #5;
    for (int address = 0; address < PIXELS; address++) begin
      expected[address] = 0;
      read(address, value);
      for (int bit_index = 0; bit_index < 16; bit_index++)
        if (value[bit_index] === 1'bx || value[bit_index] === 1'bz) reset_unknown_bits++;
      if (value !== 16'd0) begin
        mismatches++;
        $display("MISS %s: address %0d expected 0 read %0d", name, address, value);
      end
    end
  endtask

  // play one saturation case on one address
  task automatic saturation(input int address, input int events_played);
    string name;
    name = $sformatf("saturation %0d events", events_played);
    $display("%s on address %0d", name, address);
    reset_counters({name, ", reset"});

    // give every other counter its own small count
    for (int other = 0; other < PIXELS; other++)
      if (other != address)
        for (int repeat_index = 0; repeat_index <= other; repeat_index++) pulse(other[3:0]);

    for (int index = 0; index < events_played; index++) pulse(address[3:0]);
    check_all(name);
  endtask

  initial begin
    string events_path, counts_path;
    if (!$value$plusargs("events=%s", events_path) || !$value$plusargs("counts=%s", counts_path)) begin
      $display("error: give +events=FILE and +counts=FILE");
      $fatal(1);
    end

    // reset from power-up, with EVT idle and ADDR unknown
    $display("reset from power-up");
    reset_counters("power-up reset");

    // model event list and counts
    read_hex(events_path, PIXELS - 1, 0, event_count);
    read_hex(counts_path, FULL, 1, count_lines);
    if (count_lines != PIXELS) begin
      $display("error: %s holds %0d counts, not %0d", counts_path, count_lines, PIXELS);
      $fatal(1);
    end
    $display("model sequence: %0d events from %s", event_count, events_path);
    for (int index = 0; index < event_count; index++) pulse(events[index][3:0]);

    // compare with the model's counts
    for (int address = 0; address < PIXELS; address++) begin
      expected[address] = model_counts[address];
      addresses_checked++;
    end
    check_all("model sequence");

    // reset after counting
    $display("reset after the model sequence");
    reset_counters("reset after counting");

    // play the saturation cases
    saturation(5, 65534);
    saturation(10, 65535);
    saturation(15, 65537);

    // print the figures
    $display("mismatches = %0d", mismatches);
    $display("addresses_checked = %0d", addresses_checked);
    $display("reset_unknown_bits = %0d", reset_unknown_bits);
    $finish;
  end

endmodule
