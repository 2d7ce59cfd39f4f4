// Margin-low and margin-high scans of the weak-bit map through efuse_scan and the read path model.
`timescale 1ns/1ps
module model_scan_tb;

  localparam int WEAK_INTACT = 6;    // 1 kOhm intact bit, row 0
  localparam int WEAK_BLOWN = 11;    // 2.5 kOhm blown bit, row 0
  localparam int SCAN_CYCLES = 2000; // watchdog of one scan
  localparam logic [63:0] PATTERN = 64'hA5C3_0F96_3C5A_E187;

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic        start = 1'b0;
  logic [1:0]  margin = 2'b00;
  logic [63:0] expected = '0;
  logic        dout;
  logic        rden, strobe;
  logic [5:0]  address;
  logic [1:0]  margin_out;
  logic        busy, done, pass;
  logic [5:0]  fail_address;
  real         fuse [64];
  logic [63:0] blown;

  always #5 clk = ~clk;

  efuse_scan scan (
    .clk, .rst, .start, .margin, .expected, .dout,
    .rden, .strobe, .address, .margin_out, .busy, .done, .pass, .fail_address
  );

  efuse_read_model model (
    .RDEN(rden), .CLK(strobe), .A(address), .MARGIN(margin_out), .DOUT(dout), .FUSE(fuse)
  );

  // FUSE MAP
  initial begin
    blown = PATTERN;
    blown[WEAK_INTACT] = 1'b0;
    blown[WEAK_BLOWN] = 1'b1;
    for (int bit_index = 0; bit_index < 64; bit_index++)
      fuse[bit_index] = blown[bit_index] ? 10.0e3 * (1 + (bit_index * 13) % 90)
                                         : 50.0 + (bit_index * 37) % 151;
    fuse[WEAK_INTACT] = 1.0e3;
    fuse[WEAK_BLOWN] = 2.5e3;
  end

  // READ MONITOR
  // Every strobe must read the next address in turn, and dout must be known where the sequencer
  // samples it, at the edge that drops the strobe. The sequencer fails an unknown sample too, but
  // the count tells a broken read from a misread fuse.
  int reads, out_of_order, unknown_samples;

  always @(posedge strobe) begin
    if (address != reads[5:0] || margin_out != margin) out_of_order++;
    reads++;
  end

  always @(negedge strobe)
    if ($isunknown(dout)) unknown_samples++;

  // ONE SCAN
  task automatic run_scan(input logic [1:0] setting, input logic [63:0] map,
                          output logic scan_pass, output logic [5:0] scan_fail, output logic ended);
    @(negedge clk);
    margin = setting;
    expected = map;
    reads = 0;
    out_of_order = 0;
    unknown_samples = 0;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    ended = 1'b0;
    for (int cycle = 0; cycle < SCAN_CYCLES && !ended; cycle++) begin
      @(negedge clk);
      ended = done;
    end
    scan_pass = pass;
    scan_fail = fail_address;
  endtask

  function automatic bit whole_scan(input logic ended);
    return ended && reads == 64 && out_of_order == 0 && unknown_samples == 0;
  endfunction

  // CHECKS
  int met = 0;

  task automatic check_setting(input string label, input logic [1:0] setting, input int weak_address);
    logic scan_pass, repeat_pass, ended;
    logic [5:0] scan_fail, repeat_fail;
    bit first_met, second_met;

    run_scan(setting, blown, scan_pass, scan_fail, ended);
    first_met = whole_scan(ended) && !scan_pass && scan_fail == weak_address;
    $display("check %0s scan: %0s (pass %0d, fail address %0d, weak bit at %0d, %0d reads, %0d out of order, %0d unknown samples%0s)",
             label, first_met ? "met" : "NOT MET", scan_pass, scan_fail, weak_address,
             reads, out_of_order, unknown_samples, ended ? "" : ", no done");
    met += first_met;

    if (scan_pass || !ended) begin
      $display("check %0s repeat: NOT MET (no failing address was reported to invert)", label);
      return;
    end
    run_scan(setting, blown ^ (64'd1 << scan_fail), repeat_pass, repeat_fail, ended);
    second_met = whole_scan(ended) && repeat_pass;
    $display("check %0s repeat with bit %0d inverted: %0s (pass %0d, fail address %0d, %0d reads, %0d out of order, %0d unknown samples%0s)",
             label, scan_fail, second_met ? "met" : "NOT MET", repeat_pass, repeat_fail,
             reads, out_of_order, unknown_samples, ended ? "" : ", no done");
    met += second_met;
  endtask

  initial begin
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst = 1'b0;

    check_setting("margin-low", 2'b01, WEAK_INTACT);
    check_setting("margin-high", 2'b10, WEAK_BLOWN);

    $display("expectations_met = %0d", met);
    $finish;
  end

endmodule
