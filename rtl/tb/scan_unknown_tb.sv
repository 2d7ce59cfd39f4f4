// One scan through efuse_scan with DOUT unknown at a single address and matching everywhere else.
`timescale 1ns/1ps
module scan_unknown_tb;

  localparam int SCAN_CYCLES = 2000; // watchdog of one scan
  localparam logic [63:0] PATTERN = 64'hA5C3_0F96_3C5A_E187;

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic        start = 1'b0;
  logic [1:0]  margin = 2'b01;
  logic [63:0] expected = PATTERN;
  logic        dout;
  logic        rden, strobe;
  logic [5:0]  address;
  logic [1:0]  margin_out;
  logic        busy, done, pass;
  logic [5:0]  fail_address;

  always #5 clk = ~clk;

  efuse_scan scan (
    .clk, .rst, .start, .margin, .expected, .dout,
    .rden, .strobe, .address, .margin_out, .busy, .done, .pass, .fail_address
  );

  // DOUT OF THE PART
  // +unknown=x or +unknown=z drives that level at +unknown_address, and +unknown=none reads the
  // whole map as expected, the clean scan that shows the bench itself fails nothing.
  string level_name;
  int    unknown_address;
  logic  unknown_level;
  bit    clean;

  initial begin
    if (!$value$plusargs("unknown=%s", level_name))
      $fatal(1, "no +unknown=x, +unknown=z or +unknown=none");
    if (level_name == "x") unknown_level = 1'bx;
    else if (level_name == "z") unknown_level = 1'bz;
    else if (level_name == "none") clean = 1'b1;
    else $fatal(1, "+unknown=%0s is not x, z or none", level_name);
    if (!clean && !($value$plusargs("unknown_address=%d", unknown_address)
                    && unknown_address >= 0 && unknown_address < 64))
      $fatal(1, "no +unknown_address from 0 to 63");
    if ($test$plusargs("margin_high")) margin = 2'b10;
  end

  always_comb
    dout = (!clean && address == unknown_address[5:0]) ? unknown_level : expected[address];

  // READ COUNT
  int reads = 0;

  always @(posedge strobe) reads++;

  // WAKE-UP: 10 NS CYCLES FROM RDEN RISING TO THE FIRST STROBE
  realtime rden_rise = -1.0;
  int wake_cycles = -1;

  always @(posedge rden) rden_rise = $realtime;
  always @(posedge strobe)
    if (wake_cycles < 0 && rden_rise >= 0.0) wake_cycles = $rtoi((($realtime - rden_rise) / 10.0) + 0.5);

  // SCAN
  bit ended = 1'b0;

  initial begin
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst = 1'b0;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    for (int cycle = 0; cycle < SCAN_CYCLES && !ended; cycle++) begin
      @(negedge clk);
      ended = done;
    end

    if (clean) $display("scan with dout as expected throughout:");
    else $display("scan with dout %0s at address %0d:", level_name, unknown_address);
    $display("scan_ended = %0d", ended);
    $display("reads = %0d", reads);
    $display("wake_cycles = %0d", wake_cycles);
    $display("pass = %b", pass);
    $display("fail_address = %0d", fail_address);
    $finish;
  end

endmodule
