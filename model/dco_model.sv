// DCO: f = F(n, T), n = sum of u_i W_i(T) + s, with W_i the weight of unit cell i in sub-DAC LSBs
// (the measured cell-to-sub-DAC ratio and a seeded mismatch). F(n) is the measured curve at each
// temperature end, tabled at equal steps of n and read linearly between them; T moves F and W_i
// linearly from one end to the other. The output is the phase in cycles, integrated at every
// change of f.
module dco_model #(
  parameter int POINTS = 1024
) (
  input  logic [9:0] dco_u,
  input  logic [6:0] dco_s,
  input  real        temperature,   // C
  input  real        noise_hz,      // frequency noise, held between updates
  output real        frequency = 0.0, // Hz
  output real        phase,         // cycles at the time `marked`
  output real        marked         // ns
);
  real cold_c, hot_c;
  real weight_cold[10], weight_hot[10];
  real first_n, spacing;
  real table_cold[POINTS], table_hot[POINTS];
  int  points = 0;
  real n;

  initial begin
    string path, key;
    int    file, count, rows;
    if (!$value$plusargs("dco=%s", path)) $fatal(1, "dco_model: no +dco= parameter file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "dco_model: can't open %s", path);
    count = $fscanf(file, "%s %f %f", key, cold_c, hot_c);
    if (count != 3 || key != "temperatures") $fatal(1, "dco_model: %s: no temperatures line", path);
    count = $fscanf(file, "%s", key);
    if (count != 1 || key != "weights_cold") $fatal(1, "dco_model: %s: no weights_cold line", path);
    for (int i = 0; i < 10; i++)
      if ($fscanf(file, "%f", weight_cold[i]) != 1) $fatal(1, "dco_model: %s: short weights line", path);
    count = $fscanf(file, "%s", key);
    if (count != 1 || key != "weights_hot") $fatal(1, "dco_model: %s: no weights_hot line", path);
    for (int i = 0; i < 10; i++)
      if ($fscanf(file, "%f", weight_hot[i]) != 1) $fatal(1, "dco_model: %s: short weights line", path);
    count = $fscanf(file, "%s %d %f %f", key, rows, first_n, spacing);
    if (count != 4 || key != "points" || rows < 2 || rows > POINTS || spacing <= 0.0)
      $fatal(1, "dco_model: %s: bad points line", path);
    for (int i = 0; i < rows; i++)
      if ($fscanf(file, "%f %f", table_cold[i], table_hot[i]) != 2)
        $fatal(1, "dco_model: %s: short table at row %0d", path, i);
    $fclose(file);
    phase  = 0.0;
    marked = 0.0;
    points = rows;
    update();
  end

  function automatic bit thermometer(input logic [9:0] cells);
    return (cells & (cells + 10'd1)) == 10'd0;
  endfunction

  function automatic real current_lsb(input logic [9:0] cells, input logic [6:0] sub, input real celsius);
    real total = real'(sub);
    for (int i = 0; i < 10; i++)
      if (cells[i]) total += weight_cold[i] + (celsius - cold_c) / (hot_c - cold_c) * (weight_hot[i] - weight_cold[i]);
    return total;
  endfunction

  // F(n, T): linear between table points and between the temperature ends
  function automatic real curve(input real at, input real celsius);
    int  k;
    real place, share, cold, hot;
    place = (at - first_n) / spacing;
    // the end segments carry on for the cells' mismatch (16 LSB, 3 sigma of ten cells' sum),
    // which the measured curve's nominal cells do not reach
    if (place < -16.0 / spacing || place > real'(points - 1) + 16.0 / spacing)
      $fatal(1, "dco_model: n = %f beyond the measured curve", at);
    k     = place < 0.0 ? 0 : place >= real'(points - 1) ? points - 2 : int'($floor(place));
    share = place - real'(k);
    cold  = table_cold[k] + share * (table_cold[k + 1] - table_cold[k]);
    hot   = table_hot[k] + share * (table_hot[k + 1] - table_hot[k]);
    return cold + (celsius - cold_c) / (hot_c - cold_c) * (hot - cold);
  endfunction

  task automatic update();
    real now;
    now = $realtime;
    assert ((^{dco_u, dco_s}) !== 1'bx) else $fatal(1, "dco_model: unknown code at %0.3f ns", now);
    assert (thermometer(dco_u)) else $fatal(1, "dco_model: cells %b are not a thermometer code", dco_u);
    phase     = phase + frequency * (now - marked) * 1e-9;
    marked    = now;
    n         = current_lsb(dco_u, dco_s, temperature);
    frequency = curve(n, temperature) + noise_hz;
  endtask

  always @(dco_u, dco_s, temperature, noise_hz)
    if (points > 0) update();
endmodule
