// Tasks shared by the benches of band_search and gain_cal.

  task automatic fail_test(input string text);
    $display("error %s", text);
    failures++;
  endtask

  task automatic reset_block;
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
  endtask

  // FEEDBACK EDGE
  // Waits for the feedback edge at fb_time, gives its lag behind the nearest reference edge in
  // TDC LSB, and raises clk half a period later. The bench declares REF_START, REF_PERIOD,
  // fb_time, usable, blind (every word unusable), the dead zone, zone_before to zone_after
  // ps around clk, and skip_every (one usable word in that many is skipped, 0 for none) with
  // its edge count skip_edges, and sets error and lowers clk itself.
  task automatic feedback_edge(input real period, input real lsb, output real lag);
    int  nearest;
    real clock_time;
    real reference;                             // ps from clk to the nearest reference edge
    if (fb_time < $realtime + 1.0) fb_time = $realtime + 1.0;
    #(fb_time - $realtime);
    nearest    = $rtoi((fb_time - REF_START) / REF_PERIOD + 0.5);
    lag        = (fb_time - REF_START - nearest * REF_PERIOD) / lsb;
    clock_time = fb_time + period / 2.0;
    reference  = REF_START + REF_PERIOD * $floor((clock_time - REF_START) / REF_PERIOD + 0.5) - clock_time;
    usable     = lag > -170.0 && lag < 170.0 && !blind &&
                 !(reference >= -zone_before && reference <= zone_after && zone_before + zone_after > 0.0);
    skip_edges++;
    #(period / 2.0) clk = 1'b1;
    #1 error_valid = usable && !(skip_every > 0 && skip_edges % skip_every == 0);
    word_skipped = usable && skip_every > 0 && skip_edges % skip_every == 0;
  endtask
