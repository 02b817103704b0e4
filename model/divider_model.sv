// divider chain: DIV rises d(T) after the DCO's phase reaches the next multiple of the modulus
// N = 4 (6 + m). The modulus is loaded at the terminal count; d(T) is linear between the delays
// measured at the temperature ends.
module divider_model (
  input  logic [1:0] div_m,
  input  real        frequency,    // Hz, from the dco
  input  real        phase,        // cycles at `marked`
  input  real        marked,       // ns
  input  real        temperature,  // C
  input  real        jitter_ns,    // this edge's own jitter
  output logic       div = 1'b0
);
  real cold_c, hot_c, delay_cold_ns, delay_hot_ns;
  real terminal;                   // dco phase of the next terminal count
  real start_cycles;
  int  modulus;
  logic loaded = 1'b0;

  initial begin
    string path, key;
    int    file;
    if (!$value$plusargs("divider=%s", path)) $fatal(1, "divider_model: no +divider= parameter file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "divider_model: can't open %s", path);
    if ($fscanf(file, "%s %f %f %f %f", key, cold_c, hot_c, delay_cold_ns, delay_hot_ns) != 5 || key != "delay")
      $fatal(1, "divider_model: %s: no delay line", path);
    $fclose(file);
    // +div_phase= starts the count that many dco cycles in, so DIV comes that much earlier; a
    // negative one starts it that many cycles late, so DIV comes later. Every edge moves by as
    // much, before and after a change of modulus, while the first terminal count stays ahead
    if (!$value$plusargs("div_phase=%f", start_cycles)) start_cycles = 0.0;
    modulus  = ratio(div_m);
    assert (start_cycles > -32.0 && start_cycles < real'(modulus))
      else $fatal(1, "divider_model: div_phase %f", start_cycles);
    terminal = real'(modulus) - start_cycles;
    loaded   = 1'b1;
  end

  function automatic int ratio(input logic [1:0] m);
    assert (m != 2'b11) else $fatal(1, "divider_model: modulus code 11 at %0.3f ns", $realtime);
    return 4 * (6 + int'(m));
  endfunction

  function automatic real delay_ns(input real celsius);
    return delay_cold_ns + (celsius - cold_c) / (hot_c - cold_c) * (delay_hot_ns - delay_cold_ns);
  endfunction

  // the terminal count's time follows every change of the dco
  function automatic real remaining_ns();
    real now;
    now = $realtime;
    assert (frequency > 0.0) else $fatal(1, "divider_model: no dco frequency at %0.3f ns", now);
    return (terminal - phase) / frequency * 1e9 - (now - marked);
  endfunction

  // DIV's edges go out through a queue of their own, so that a change of the dco that restarts
  // the wait below never drops an edge already counted
  real rise_at[$], fall_at[$];
  int  queued = 0;
  logic fired;

  task automatic count();
    real high_ns, edge_ns;
    high_ns  = real'(modulus) / 2.0 / frequency * 1e9;
    edge_ns  = $realtime + delay_ns(temperature) + jitter_ns;
    rise_at.push_back(edge_ns);
    fall_at.push_back(edge_ns + high_ns);
    queued++;
    modulus  = ratio(div_m);
    terminal = terminal + real'(modulus);
  endtask

  always begin
    wait (loaded);
    fired = 1'b0;
    fork
      begin
        #(remaining_ns() > 0.0 ? remaining_ns() : 0.0);
        fired = 1'b1;
      end
      @(frequency, phase, marked);
    join_any
    disable fork;
    if (fired) count();
  end

  always begin
    wait (queued > 0);
    #(rise_at[0] - $realtime) div = 1'b1;
    #(fall_at[0] - $realtime) div = 1'b0;
    void'(rise_at.pop_front());
    void'(fall_at.pop_front());
    queued--;
  end
endmodule
