`timescale 1ns/1ps
// Calibration logic around the noise-free model, checked against an exhaustive trim search.
module calibration_tb;

  // Icarus 13 fails to bind a string parameter of this module passed on to the model (with or without -P),
  // so the parameter file comes in as a macro: iverilog -DPARAMETERS_FILE='"rtl/params/tt_nominal.txt"'.
`ifndef PARAMETERS_FILE
  `define PARAMETERS_FILE "rtl/params/tt_nominal.txt"
`endif

  localparam real LSB = 0.0375;                 // V
  localparam real COMMON_MODE = 0.6;            // V
  localparam real MAIN_HALF_PERIOD = 0.625;     // ns, 800 MHz
  localparam real LOGIC_HALF_PERIOD = 2.5;      // ns, 200 MHz
  localparam real LOGIC_PHASE = 0.3;            // ns after a main edge
  localparam int  DONE_LIMIT = 20000;           // logic cycles from start to done
  localparam int  SETTLE_CYCLES = 6;            // main cycles after each search code, about 3 ns past the model's latency
  localparam int  READS = 2;
  localparam int  UNKNOWN_DISTANCE = 32;        // past any real distance
  localparam int  MESSAGE_LIMIT = 20;

  // CLOCKS
  logic clk_main = 1'b0;
  logic clk_logic = 1'b0;

  always #(MAIN_HALF_PERIOD) clk_main = ~clk_main;

  initial begin
    #(LOGIC_PHASE);
    forever #(LOGIC_HALF_PERIOD) clk_logic = ~clk_logic;
  end

  // LOGIC
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [15:1] d;
  logic [3:0]  ref_level;
  logic        cal_rise, cal_fall;
  logic [74:0] trim_rise, trim_fall;
  logic        busy, done;

  calibration logic_under_test (
    .clk(clk_logic), .rst_n(rst_n), .start(start), .d(d),
    .ref_level(ref_level), .cal_rise(cal_rise), .cal_fall(cal_fall),
    .trim_rise(trim_rise), .trim_fall(trim_fall), .busy(busy), .done(done)
  );

  // MODEL, DRIVEN BY THE LOGIC OR BY THE SEARCH
  logic        searching = 1'b0;
  logic [3:0]  search_level = 4'd0;
  logic        search_rise = 1'b0, search_fall = 1'b0;
  logic [74:0] search_trim_rise = {15{5'd16}}, search_trim_fall = {15{5'd16}};

  logic [3:0]  level;
  logic        model_cal_rise, model_cal_fall;
  logic [74:0] model_trim_rise, model_trim_fall;
  real         vinp = COMMON_MODE, vinn = COMMON_MODE;

  assign level = searching ? search_level : ref_level;
  assign model_cal_rise = searching ? search_rise : cal_rise;
  assign model_cal_fall = searching ? search_fall : cal_fall;
  assign model_trim_rise = searching ? search_trim_rise : trim_rise;
  assign model_trim_fall = searching ? search_trim_fall : trim_fall;

  // An unknown level leaves the input where it was, and the protocol check reports it.
  always @(level)
    if (!$isunknown(level)) begin
      vinp = COMMON_MODE + 0.5 * (real'(level) - 8.0) * LSB;
      vinn = COMMON_MODE - 0.5 * (real'(level) - 8.0) * LSB;
    end

  adc_model #(.PARAMETERS(`PARAMETERS_FILE), .NOISE(1'b0)) model (
    .vinp(vinp), .vinn(vinn), .clk(clk_main),
    .trim_rise(model_trim_rise), .trim_fall(model_trim_fall),
    .cal_rise(model_cal_rise), .cal_fall(model_cal_fall), .d(d)
  );

  // ERROR COUNT
  int errors = 0;
  int messages = 0;

  task automatic fail(input string text);
    errors++;
    if (messages < MESSAGE_LIMIT) $display("error at %0.3f ns: %s", $realtime, text);
    else if (messages == MESSAGE_LIMIT) $display("further errors counted but not printed");
    messages++;
  endtask

  // PROTOCOL MONITOR
  // Sampled mid-cycle on the falling logic edge. A trim may change only for the comparator under test,
  // in the sample where it is selected or the one after, on the edge whose mux is held.
  logic       monitoring = 1'b0;
  int         entered = 0;
  int         next_index = 0;                   // order rising 1..15, then falling 1..15
  logic [4:0] current = 5'd0, previous = 5'd0;  // {falling, k} under test, 0 when none
  logic [74:0] last_trim_rise, last_trim_fall;
  logic [6:0] unknown_seen = 7'd0;              // outputs ever unknown while monitored

  task automatic check_trims(input logic [74:0] present, input logic [74:0] earlier, input logic falling);
    for (int k = 1; k <= 15; k++)
      if (present[5*k-1 -: 5] !== earlier[5*k-1 -: 5] && current !== {falling, 4'(k)} && previous !== {falling, 4'(k)})
        fail($sformatf("%s trim %0d changed while comparator %s %0d is selected",
                       falling ? "fall" : "rise", k, current[4] ? "fall" : "rise", current[3:0]));
  endtask

  always @(negedge clk_logic) if (monitoring) begin
    logic [6:0] unknown;
    unknown = {$isunknown(ref_level), $isunknown(cal_rise), $isunknown(cal_fall), $isunknown(trim_rise),
               $isunknown(trim_fall), $isunknown(busy), $isunknown(done)};
    if ((unknown & ~unknown_seen) != 0)
      fail($sformatf("unknown output (ref_level, cal_rise, cal_fall, trim_rise, trim_fall, busy, done = %b)", unknown));
    unknown_seen |= unknown;

    previous = current;
    if (cal_rise === 1'b1 && cal_fall === 1'b1)
      fail("cal_rise and cal_fall both high");
    else if ((cal_rise === 1'b1 || cal_fall === 1'b1) && ref_level == 4'd0)
      fail("mux held with ref_level 0");
    else if (cal_rise !== 1'b1 && cal_fall !== 1'b1 && ref_level != 4'd0)
      fail($sformatf("ref_level %0d with no mux held", ref_level));
    else if (busy !== 1'b1 && ref_level != 4'd0)
      fail($sformatf("ref_level %0d while not busy", ref_level));

    if (ref_level != 4'd0 && !$isunknown(ref_level) && (cal_rise ^ cal_fall) === 1'b1) begin
      current = {cal_fall, ref_level};
      if (current !== previous) begin
        if (15 * current[4] + current[3:0] - 1 != next_index)
          fail($sformatf("entered comparator %s %0d out of order", cal_fall ? "fall" : "rise", ref_level));
        next_index = 15 * current[4] + current[3:0];
        entered++;
      end
    end else
      current = 5'd0;

    check_trims(trim_rise, last_trim_rise, 1'b0);
    check_trims(trim_fall, last_trim_fall, 1'b1);
    last_trim_rise = trim_rise;
    last_trim_fall = trim_fall;
  end

  // EXHAUSTIVE SEARCH
  // The transition code is the largest code that still reads 1 at V_k, and 0 when none does. On a
  // monotonic comparator this is where the SAR lands.
  logic [4:0] search_code [0:1][1:15];
  logic       search_valid [0:1][1:15];

  task automatic search(input logic falling, input int k);
    logic [31:0] reads_one;
    int flips, unknown_reads, unstable;
    logic value, first;

    search_level = 4'(k);
    search_rise = !falling;
    search_fall = falling;
    search_trim_rise = {15{5'd16}};
    search_trim_fall = {15{5'd16}};
    reads_one = '0;
    unknown_reads = 0;
    unstable = 0;

    for (int code = 0; code < 32; code++) begin
      if (falling) search_trim_fall[5*k-1 -: 5] = 5'(code);
      else search_trim_rise[5*k-1 -: 5] = 5'(code);
      repeat (SETTLE_CYCLES) @(posedge clk_main);
      for (int read = 0; read < READS; read++) begin
        @(posedge clk_main);
        #0.1;
        value = d[k];
        if ($isunknown(value)) unknown_reads++;
        if (read == 0) first = value;
        else if (value !== first) unstable++;
      end
      reads_one[code] = value === 1'b1;
    end

    flips = 0;
    for (int code = 1; code < 32; code++) if (reads_one[code] != reads_one[code - 1]) flips++;
    search_code[falling][k] = 5'd0;
    for (int code = 0; code < 32; code++) if (reads_one[code]) search_code[falling][k] = 5'(code);
    search_valid[falling][k] = unknown_reads == 0 && unstable == 0;

    if (unknown_reads != 0)
      fail($sformatf("search on %s %0d read %0d unknown values", falling ? "fall" : "rise", k, unknown_reads));
    if (unstable != 0)
      fail($sformatf("search on %s %0d read %0d values that changed within a code", falling ? "fall" : "rise", k, unstable));
    if (flips > 1)
      $display("note: search on %s %0d is not monotonic (codes reading 1: %b)", falling ? "fall" : "rise", k, reads_one);
  endtask

  // SEQUENCE
  logic [74:0] result_rise, result_fall;
  int cycles;
  int worst = 0;

  initial begin
    $display("parameters: %s", `PARAMETERS_FILE);
    repeat (4) @(posedge clk_logic);
    @(negedge clk_logic) rst_n = 1'b1;
    repeat (4) @(posedge clk_logic);

    // Reset values
    @(negedge clk_logic);
    if (trim_rise !== {15{5'd16}} || trim_fall !== {15{5'd16}}) fail("trims not all 16 after reset");
    if (ref_level !== 4'd0 || cal_rise !== 1'b0 || cal_fall !== 1'b0) fail("reference or mux hold active after reset");
    if (busy !== 1'b0 || done !== 1'b0) fail("busy or done high after reset");

    last_trim_rise = trim_rise;
    last_trim_fall = trim_fall;
    monitoring = 1'b1;
    start = 1'b1;
    repeat (4) @(negedge clk_logic);
    start = 1'b0;

    // Calibration, bounded by a cycle count
    cycles = 0;
    while (done !== 1'b1 && cycles < DONE_LIMIT) begin
      @(posedge clk_logic);
      cycles++;
    end
    if (done !== 1'b1) fail($sformatf("done did not rise within %0d logic cycles", DONE_LIMIT));
    else $display("done after %0d logic cycles", cycles);
    repeat (2) @(negedge clk_logic);
    monitoring = 1'b0;
    if (entered != 30 || next_index != 30) fail($sformatf("%0d comparators entered, the last at %0d of 30", entered, next_index));
    if (busy !== 1'b0 || ref_level !== 4'd0 || cal_rise !== 1'b0 || cal_fall !== 1'b0)
      fail("busy, ref_level or a mux hold still active after done");
    result_rise = trim_rise;
    result_fall = trim_fall;

    // Search with the logic idle
    searching = 1'b1;
    for (int falling = 0; falling < 2; falling++)
      for (int k = 1; k <= 15; k++) search(falling[0], k);
    searching = 1'b0;
    if (trim_rise !== result_rise || trim_fall !== result_fall) fail("trims moved while idle after done");
    if (done !== 1'b1) fail("done fell while idle");

    // Comparison
    for (int falling = 0; falling < 2; falling++)
      for (int k = 1; k <= 15; k++) begin
        logic [4:0] code;
        int distance;
        code = falling ? result_fall[5*k-1 -: 5] : result_rise[5*k-1 -: 5];
        if ($isunknown(code) || !search_valid[falling][k]) distance = UNKNOWN_DISTANCE;
        else if (code > search_code[falling][k]) distance = code - search_code[falling][k];
        else distance = search_code[falling][k] - code;
        if ($isunknown(code)) fail($sformatf("%s %0d code unknown", falling ? "fall" : "rise", k));
        else if (search_valid[falling][k] && distance > 1)
          fail($sformatf("%s %0d code %0d is %0d steps from the search", falling ? "fall" : "rise", k, code, distance));
        if (distance > worst) worst = distance;
        $display("%s %2d: code %0d, search %0d, distance %0d", falling ? "fall" : "rise", k, code,
                 search_valid[falling][k] ? search_code[falling][k] : 5'bx, distance);
      end

    $display("errors = %0d", errors);
    $display("worst_step_distance = %0d", worst);
    $finish;
  end

endmodule
