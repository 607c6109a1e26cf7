// The self-test monitor with a 32-cycle window, fed with the edges of a finished transistor run.
`timescale 1ns/1fs

module pll_monitor_replay;

  logic        ref_clk = 1'b0;
  logic        mon = 1'b0;
  logic        rst_n;          // low from an unknown level at time 0, so that the reset's edge is seen
  logic        start = 1'b0;
  logic        done;
  logic [11:0] count;

  pll_monitor monitor (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .mon     (mon),
    .start   (start),
    .window  (9'd32),
    .done    (done),
    .count   (count)
  );

  string events;
  real   start_ns;
  real   at;
  int    fd;
  int    fields;
  int    ref_level;
  int    mon_level;

  initial begin
    if (!$value$plusargs("events=%s", events) || !$value$plusargs("start_ns=%f", start_ns))
      $fatal(1, "replay: give +events=FILE and +start_ns=TIME");
    if (start_ns < 20.0)
      $fatal(1, "replay: start_ns %f comes before the reset's release", start_ns);
    fd = $fopen(events, "r");
    if (fd == 0)
      $fatal(1, "replay: cannot open %s", events);
    rst_n = 1'b0;
    fork
      begin #5 rst_n = 1'b1; end
      begin #(start_ns - 10.0) start = 1'b1; #20 start = 1'b0; end
    join_none
    // EVENTS: time in ns, then the levels of ref and mon from then on
    while (!$feof(fd)) begin
      fields = $fscanf(fd, "%f %d %d\n", at, ref_level, mon_level);
      if (fields != 3)
        $fatal(1, "replay: a line of %s is not 'time ref mon'", events);
      if (at < $realtime)
        $fatal(1, "replay: the event at %f ns comes before %f ns", at, $realtime);
      #(at - $realtime);
      ref_clk = ref_level[0];
      mon = mon_level[0];
    end
    $fclose(fd);
    #1 $display("end_ns %0.3f", $realtime);
    $finish;
  end

  // COUNT, 2 ns after done
  always @(posedge done) begin
    #2 $display("done_ns %0.3f count %0d", $realtime, count);
  end

endmodule
