`timescale 1ns/1ps
// Reset of the calibration logic with unknown and constant inputs, counting unknown outputs.
module calibration_reset_tb;

  localparam real HALF_PERIOD = 2.5;  // ns, 200 MHz
  localparam int  HOLD_CYCLES = 6;
  localparam int  RUN_CYCLES = 100;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start;
  logic [15:1] d;
  logic [3:0]  ref_level;
  logic        cal_rise, cal_fall;
  logic [74:0] trim_rise, trim_fall;
  logic        busy, done;

  always #(HALF_PERIOD) clk = ~clk;

  calibration logic_under_test (
    .clk(clk), .rst_n(rst_n), .start(start), .d(d),
    .ref_level(ref_level), .cal_rise(cal_rise), .cal_fall(cal_fall),
    .trim_rise(trim_rise), .trim_fall(trim_fall), .busy(busy), .done(done)
  );

  // CHECKPOINTS
  // Every output bit, in port order, so that the bench can recount the unknown ones.
  int unknown_outputs = 0;

  task automatic check(input string label);
    logic [157:0] outputs;
    int count;
    outputs = {ref_level, cal_rise, cal_fall, trim_rise, trim_fall, busy, done};
    count = 0;
    for (int index = 0; index < 158; index++) if ($isunknown(outputs[index])) count++;
    unknown_outputs += count;
    $display("%s: unknown %0d, outputs %b", label, count, outputs);
  endtask

  // SEQUENCE
  // Reset is asserted and released away from the clock edges. The first pass starts from power-up, the
  // others from a calibration under way. Start returns to 0 before each release, because an unknown start
  // after the release is a genuine unknown input and not a reset fault.
  initial begin
    logic drive;
    start = 1'bx;
    d = 'x;
    repeat (3) @(posedge clk);

    for (int pass = 0; pass < 3; pass++) begin
      drive = pass == 0 ? 1'bx : pass == 1 ? 1'b0 : 1'b1;

      if (pass != 0) begin
        d = {15{drive}};
        @(negedge clk) start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;
        repeat (RUN_CYCLES) @(posedge clk);
        $display("before reset, inputs %b: busy %b, ref_level %0d", drive, busy, ref_level);
      end

      @(posedge clk);
      #1.1;
      start = drive;
      d = {15{drive}};
      rst_n = 1'b0;
      #0.5;
      check($sformatf("asserted, inputs %b", drive));

      repeat (HOLD_CYCLES) @(posedge clk);
      #1.1;
      check($sformatf("held, inputs %b", drive));
      start = 1'b0;

      @(posedge clk);
      #1.7;
      rst_n = 1'b1;
      repeat (HOLD_CYCLES) @(posedge clk);
      #1.1;
      check($sformatf("released, inputs %b", drive));
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
