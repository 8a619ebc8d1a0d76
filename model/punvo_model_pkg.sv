// Shared parameter store, temperature and filter trajectory of the Punvo model.
`timescale 1s/1fs
package punvo_model_pkg;

  // PARAMETER STORE
  // The file holds one "key value" pair a line. A plusarg +key=value overrides a key.
  real    store[string];
  bit     loaded = 0;
  string  parameter_file = "model_parameters.txt";

  function automatic void load();
    int    handle;
    int    count;
    string key;
    real   number;
    if (loaded) return;
    void'($value$plusargs("model_parameters=%s", parameter_file));
    handle = $fopen(parameter_file, "r");
    if (handle == 0) $fatal(1, "model: cannot open parameter file %s", parameter_file);
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%s %f\n", key, number);
      if (count == 2) store[key] = number;
      else if (count > 0) $fatal(1, "model: garbled line in %s after key %s", parameter_file, key);
      else if (!$feof(handle)) $fatal(1, "model: garbled line in %s", parameter_file);
    end
    $fclose(handle);
    loaded = 1;
  endfunction

  function automatic real value(string key);
    real number;
    load();
    if ($value$plusargs({key, "=%f"}, number)) return number;
    if (!store.exists(key)) $fatal(1, "model: parameter %s missing from %s", key, parameter_file);
    return store[key];
  endfunction

  function automatic real value_or(string key, real fallback);
    real number;
    load();
    if ($value$plusargs({key, "=%f"}, number)) return number;
    if (!store.exists(key)) return fallback;
    return store[key];
  endfunction

  function automatic bit has(string key);
    load();
    return store.exists(key);
  endfunction

  // DIE TEMPERATURE
  // Written by the testbench through set_temperature; every block that depends on it waits on
  // temperature_change.
  real temperature = 27.0;
  int  temperature_change = 0;

  function automatic void set_temperature(real celsius);
    temperature = celsius;
    temperature_change = temperature_change + 1;
  endfunction

  // FILTER TRAJECTORY
  // State is measured down from VDD: x1 across C1, x2 across C2 (the wells' forward bias).
  // current is drawn out of vctrl, conductance pulls vctrl towards target (also down from VDD).
  //   C1 dx1/dt = (x2 - x1)/R
  //   C2 dx2/dt = current - (x2 - x1)/R - conductance (x2 - target)
  // Both eigenvalues are real and distinct, so x(t) = E(t) x0 + F(t) b with Sylvester's formula.
  function automatic real growth(real rate, real span);
    // (exp(rate span) - 1)/rate, also for rate near zero
    if ((rate * span) > -1e-9 && (rate * span) < 1e-9) return span * (1.0 + 0.5 * rate * span);
    return ($exp(rate * span) - 1.0) / rate;
  endfunction

  function automatic void filter_step(input real resistor, c1, c2, x1, x2, current, conductance, target,
                                      span, output real x1_next, output real x2_next);
    real a11, a12, a21, a22, b2, trace, det, root, l1, l2;
    real e1, e2, g1, g2, exp11, exp12, exp21, exp22, int12, int22;
    a11 = -1.0 / (resistor * c1);
    a12 = 1.0 / (resistor * c1);
    a21 = 1.0 / (resistor * c2);
    a22 = -(1.0 / resistor + conductance) / c2;
    b2 = (current + conductance * target) / c2;
    trace = a11 + a22;
    det = a11 * a22 - a12 * a21;
    root = $sqrt(trace * trace / 4.0 - det);
    l1 = trace / 2.0 + root;
    l2 = trace / 2.0 - root;
    e1 = $exp(l1 * span);
    e2 = $exp(l2 * span);
    g1 = growth(l1, span);
    g2 = growth(l2, span);
    // exp(A t) = (e1 (A - l2) - e2 (A - l1))/(l1 - l2), and the same with g for its integral
    exp11 = (e1 * (a11 - l2) - e2 * (a11 - l1)) / (l1 - l2);
    exp12 = (e1 - e2) * a12 / (l1 - l2);
    exp21 = (e1 - e2) * a21 / (l1 - l2);
    exp22 = (e1 * (a22 - l2) - e2 * (a22 - l1)) / (l1 - l2);
    int12 = (g1 - g2) * a12 / (l1 - l2);
    int22 = (g1 * (a22 - l2) - g2 * (a22 - l1)) / (l1 - l2);
    x1_next = exp11 * x1 + exp12 * x2 + int12 * b2;
    x2_next = exp21 * x1 + exp22 * x2 + int22 * b2;
  endfunction

  // BIAS TRAJECTORY
  function automatic real bias_at(real start_level, real target, real tau, real span);
    return target + (start_level - target) * $exp(-span / tau);
  endfunction

  // QUADRATIC THROUGH THREE POINTS
  function automatic real lagrange(real x, real xa, real ya, real xb, real yb, real xc, real yc);
    return ya * (x - xb) * (x - xc) / ((xa - xb) * (xa - xc))
         + yb * (x - xa) * (x - xc) / ((xb - xa) * (xb - xc))
         + yc * (x - xa) * (x - xb) / ((xc - xa) * (xc - xb));
  endfunction

  // TEMPERATURE INTERPOLATION
  // Linear between the measured temperatures, held at the end points.
  function automatic real across_temperature(real column[8], real celsius[8], int count, real temperature);
    int k;
    real share;
    if (count <= 1 || temperature <= celsius[0]) return column[0];
    if (temperature >= celsius[count - 1]) return column[count - 1];
    k = 0;
    while (temperature > celsius[k + 1]) k++;
    share = (temperature - celsius[k]) / (celsius[k + 1] - celsius[k]);
    return column[k] + share * (column[k + 1] - column[k]);
  endfunction

endpackage
