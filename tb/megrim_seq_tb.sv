`timescale 1ns / 1ps

module megrim_seq_tb;

  localparam realtime Period = 125.0;
  localparam int FastLength = 8;
  localparam int SlowLength = 160;
  localparam int PrintedFailures = 40;
  localparam longint WatchdogCycles = 2_000_000;
  localparam int BitSeed = 20_261;
  localparam int StimulusSeed = 7_349;

  logic clk = 1'b0;
  logic rst_n;
  logic en;
  logic rate;
  logic bit_c;
  logic phi1_c, clr_c, phi2_c, strobe_c, bias_c, raw_bit, bit_valid;

  megrim_seq sequencer (
    .clk       (clk),
    .rst_n     (rst_n),
    .en        (en),
    .rate      (rate),
    .bit_c     (bit_c),
    .phi1_c    (phi1_c),
    .clr_c     (clr_c),
    .phi2_c    (phi2_c),
    .strobe_c  (strobe_c),
    .bias_c    (bias_c),
    .\bit      (raw_bit),
    .bit_valid (bit_valid)
  );

  always #(Period / 2) clk = !clk;

  // results
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  bit checking = 1'b0;

  function automatic void check(input bit passed, input string message);
    checks++;
    if (!passed) begin
      failures++;
      if (failures <= PrintedFailures) $display("fail at %0.3f ns: %s", $realtime, message);
    end
  endfunction

  // comparator input: a fresh seeded value every cycle, changed on the falling edge
  int bit_seed = BitSeed;
  bit driving_bit = 1'b0;

  always @(negedge clk)
    if (driving_bit) begin
      int value;
      value = $random(bit_seed);
      bit_c <= value[16];
    end

  // reference model
  // one row per cycle of an iteration: clr_c, bias_c, phi2_c, strobe_c, phi1_c
  function automatic logic [4:0] phase_row(input int cycle);
    case (cycle)
      0:       return 5'b10000;
      1:       return 5'b01100;
      2:       return 5'b01010;
      3:       return 5'b01001;
      default: return 5'b00000;
    endcase
  endfunction

  int       model_sync_edges;
  bit       model_running;
  bit       model_slow;
  int       model_cycle;
  logic     model_bit;
  logic     model_valid;

  function automatic int iteration_length(input bit slow);
    return slow ? SlowLength : FastLength;
  endfunction

  // the first edge that can start an iteration is the third one with rst_n high
  always @(posedge clk or negedge rst_n) begin
    if (rst_n !== 1'b1) begin
      model_sync_edges = 0;
      model_running = 1'b0;
      model_slow = 1'b0;
      model_cycle = 0;
      model_bit = 1'b0;
      model_valid = 1'b0;
    end else begin
      if (model_sync_edges == 2) begin
        if (model_running && model_cycle == 3) model_bit = bit_c;
        if (!model_running || model_cycle == iteration_length(model_slow) - 1) begin
          model_running = en;
          model_slow = rate;
          model_cycle = 0;
        end else begin
          model_cycle++;
        end
        model_valid = model_running && model_cycle == 4;
      end else begin
        model_sync_edges++;
      end
    end
  end

  function automatic logic [6:0] model_outputs();
    logic [4:0] row;
    row = model_running ? phase_row(model_cycle) : 5'b00000;
    return {row, model_bit, model_valid};
  endfunction

  // outputs in the model's order
  logic [6:0] outputs;
  assign outputs = {clr_c, bias_c, phi2_c, strobe_c, phi1_c, raw_bit, bit_valid};

  function automatic string output_name(input int position);
    case (position)
      6: return "clr_c";
      5: return "bias_c";
      4: return "phi2_c";
      3: return "strobe_c";
      2: return "phi1_c";
      1: return "bit";
      default: return "bit_valid";
    endcase
  endfunction

  function automatic string model_state();
    if (!model_running) return "stopped";
    return $sformatf("cycle %0d of a %s iteration", model_cycle, model_slow ? "slow" : "fast");
  endfunction

  function automatic void compare_outputs(input string when);
    logic [6:0] expected;
    expected = model_outputs();
    for (int position = 6; position >= 0; position--)
      check(outputs[position] === expected[position],
            $sformatf("%s is %b, the model gives %b (%s, %s)",
                      output_name(position), outputs[position], expected[position], when,
                      model_state()));
  endfunction

  // unknown outputs, each counted once between two reset assertions
  logic [6:0] unknown_seen;

  function automatic void check_known();
    for (int position = 6; position >= 0; position--)
      if ($isunknown(outputs[position]) && !unknown_seen[position]) begin
        unknown_seen[position] = 1'b1;
        unknown_outputs++;
        $display("unknown at %0.3f ns: %s is %b", $realtime, output_name(position), outputs[position]);
      end
  endfunction

  always @(negedge rst_n) begin
    checking = 1'b1;
    unknown_seen = '0;
  end

  // every cycle against the model
  always @(negedge clk)
    if (checking) begin
      compare_outputs("mid-cycle");
      check_known();
    end

  // any change, once the time step has settled
  always @(outputs)
    if (checking) begin
      #0.01;
      check_known();
      check($countones({phi1_c, phi2_c, clr_c, strobe_c}) <= 1,
            $sformatf("phases overlap: phi1_c %b, phi2_c %b, clr_c %b, strobe_c %b",
                      phi1_c, phi2_c, clr_c, strobe_c));
    end

  // this one looks inside the time step as well, because clr_c and phi2_c change on the same edge
  always @(clr_c or phi2_c)
    if (checking) check(!(clr_c === 1'b1 && phi2_c === 1'b1), "clr_c meets phi2_c");

  // phase widths
  // a phase cut short by an asserted reset is expected, so only falls with rst_n high are timed
  realtime    last_edge;
  realtime    rise_time [5];
  logic [4:0] phases_before;

  always @(posedge clk) last_edge = $realtime;

  always @(outputs[6:2]) begin
    if (checking)
      for (int position = 4; position >= 0; position--) begin
        if (phases_before[position] === 1'b0 && outputs[position + 2] === 1'b1) begin
          rise_time[position] = $realtime;
          check($realtime == last_edge && rst_n === 1'b1,
                $sformatf("%s rises off a clock edge", output_name(position + 2)));
        end else if (phases_before[position] === 1'b1 && outputs[position + 2] === 1'b0
                     && rst_n === 1'b1) begin
          realtime width, wanted;
          width = $realtime - rise_time[position];
          wanted = position == 3 ? 3 * Period : Period;
          check(width > wanted - 0.001 && width < wanted + 0.001,
                $sformatf("%s lasts %0.3f ns, not %0.3f ns", output_name(position + 2), width, wanted));
        end
      end
    phases_before = outputs[6:2];
  end

  // stimulus
  // every change lands 1 to 116 ns after a rising edge, so that none races the clock
  localparam int EnStop = 0;
  localparam int RateSwitch = 1;
  localparam int EnPulse = 2;
  localparam int RatePulse = 3;
  localparam int ResetPulse = 4;

  int stimulus_seed = StimulusSeed;
  bit covered [5][2][SlowLength];

  function automatic string change_name(input int kind);
    case (kind)
      EnStop:     return "en lowered";
      RateSwitch: return "rate switched";
      EnPulse:    return "en low for one cycle";
      RatePulse:  return "rate switched for one cycle";
      default:    return "reset asserted";
    endcase
  endfunction

  function automatic int draw(input int low, input int high);
    return low + $unsigned($random(stimulus_seed)) % (high - low + 1);
  endfunction

  // returns 1 ns after the edge that opens the wanted cycle of an iteration at the wanted rate
  task automatic enter_cycle(input bit slow, input int cycle);
    rate = slow;
    en = 1'b1;
    do begin
      @(posedge clk);
      #1;
    end while (!(model_running && model_slow == slow && model_cycle == cycle));
  endtask

  task automatic mark(input int kind);
    if (model_running) covered[kind][model_slow][model_cycle] = 1'b1;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic stop_and_restart(input bit slow, input int cycle);
    enter_cycle(slow, cycle);
    #(draw(0, 115));
    en = 1'b0;
    mark(EnStop);
    while (model_running) wait_cycles(1);
    wait_cycles(draw(1, 3));
    #(draw(0, 115));
    en = 1'b1;
  endtask

  task automatic switch_rate(input bit slow, input int cycle);
    enter_cycle(slow, cycle);
    #(draw(0, 115));
    rate = !slow;
    mark(RateSwitch);
    enter_cycle(!slow, 0);
    #(draw(0, 115));
    rate = slow;
  endtask

  task automatic pulse_en(input bit slow, input int cycle);
    enter_cycle(slow, cycle);
    #(draw(0, 115));
    en = 1'b0;
    mark(EnPulse);
    #(Period);
    en = 1'b1;
  endtask

  task automatic pulse_rate(input bit slow, input int cycle);
    enter_cycle(slow, cycle);
    #(draw(0, 115));
    rate = !slow;
    mark(RatePulse);
    #(Period);
    rate = slow;
  endtask

  task automatic reset_in_cycle(input bit slow, input int cycle);
    int offset;
    enter_cycle(slow, cycle);
    offset = draw(0, 110);
    #(offset);
    mark(ResetPulse);
    rst_n = 1'b0;
    #1;
    compare_outputs("1 ns after reset");
    check_known();
    if (draw(0, 2) == 0) begin
      #(draw(2, 114 - offset));
    end else begin
      wait_cycles(draw(1, 2));
      #(draw(0, 115));
    end
    rst_n = 1'b1;
  endtask

  initial begin
    // power-up with every input and flip-flop unknown
    #(2.3 * Period);
    rst_n = 1'b0;
    #1;
    compare_outputs("1 ns after reset");
    check_known();
    #(1.5 * Period);
    en = 1'b0;
    rate = 1'b0;
    driving_bit = 1'b1;
    #(2 * Period);
    rst_n = 1'b1;

    // free run at each rate
    enter_cycle(1'b0, 0);
    wait_cycles(20 * FastLength);
    enter_cycle(1'b1, 0);
    wait_cycles(3 * SlowLength);

    for (int slow = 0; slow < 2; slow++)
      for (int cycle = 0; cycle < iteration_length(slow); cycle++) begin
        stop_and_restart(slow, cycle);
        switch_rate(slow, cycle);
        pulse_en(slow, cycle);
        pulse_rate(slow, cycle);
        reset_in_cycle(slow, cycle);
      end

    // let the last change run through a whole slow iteration
    enter_cycle(1'b1, 0);
    wait_cycles(SlowLength + 2);

    for (int kind = 0; kind < 5; kind++)
      for (int slow = 0; slow < 2; slow++)
        for (int cycle = 0; cycle < iteration_length(slow); cycle++)
          check(covered[kind][slow][cycle],
                $sformatf("%s was never applied in cycle %0d of a %s iteration",
                          change_name(kind), cycle, slow ? "slow" : "fast"));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("end of megrim_seq_tb");
    $finish(0);
  end

  initial begin
    #(WatchdogCycles * Period);
    $display("watchdog: the stimulus did not end within %0d cycles", WatchdogCycles);
    $finish(0);
  end

endmodule
