// demure-bridge loop model
`timescale 1ps / 1fs

module demure_loop (
  input  logic       clk,
  input  logic [1:0] d,
  output logic [1:0] q,
  output real        out_v,
  output real        y1_v,
  output real        y2_v
);

  // Every parameter comes from the block benches of one corner, as a plusarg (model/run.py).
  function automatic real param(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "demure_loop: parameter %s is missing", name);
    return value;
  endfunction

  real period, vref, vdd, pvdd, ripple_v, ripple_hz;
  real cs1, ci1, rf, rcancel, rvss, sum_cm, rf_delay, cancel_delay;
  real ota1_gain, ota1_ugb, ota1_offset;
  real int2_gain, int2_keep;
  real vq_y1_pos, vq_y1_neg, vq_y2_pos, vq_y2_neg;
  real decision, dead, rp, rn, diode;
  real rload, lload;
  real noise_white, noise_flicker, ktc;
  real rf_pn, cancel_pn, cs1_pn;
  integer seed, noise_on;

  // P and N sides, each mismatch split evenly between them
  real rf_p, rf_n, rc_p, rc_n, cs1_pa, cs1_pb, cs1_na, cs1_nb, g_p, g_n;

  // flicker noise as a bank of one-pole processes, one every half decade
  localparam int POLES = 11;
  real pole_keep [POLES];
  real pole_drive [POLES];
  real pole_state [POLES];
  real white_sigma;

  // share of CS1's charge that reaches CI1 within phase 2, settling with ota1's bandwidth
  real dump_share;

  // loop state
  real y1, y2, i_lag, i_cancel, i_load, time_now;
  int code_held;
  int code_sampled;

  initial begin
    period = param("period_s");
    vref = param("vref_v");
    vdd = param("vdd_v");
    pvdd = param("pvdd_v");
    ripple_v = param("ripple_v");
    ripple_hz = param("ripple_hz");
    cs1 = param("cs1_f");
    ci1 = param("ci1_f");
    rf = param("rf_ohm");
    rcancel = param("rcancel_ohm");
    rvss = param("rvss_ohm");
    sum_cm = param("sum_cm_v");
    rf_delay = param("rf_delay_s");
    cancel_delay = param("cancel_delay_s");
    ota1_gain = param("ota1_gain");
    ota1_ugb = param("ota1_ugb_hz");
    ota1_offset = param("ota1_offset_v");
    int2_gain = param("int2_gain");
    int2_keep = param("int2_keep");
    vq_y1_pos = param("vq_y1_pos_v");
    vq_y1_neg = param("vq_y1_neg_v");
    vq_y2_pos = param("vq_y2_pos_v");
    vq_y2_neg = param("vq_y2_neg_v");
    decision = param("decision_s");
    dead = param("dead_s");
    rp = param("rp_ohm");
    rn = param("rn_ohm");
    diode = param("diode_v");
    rload = param("rload_ohm");
    lload = param("lload_h");
    noise_white = param("noise_white_v2hz");
    noise_flicker = param("noise_flicker_v2");
    ktc = param("ktc_v2");
    rf_pn = param("rf_pn");
    cancel_pn = param("cancel_pn");
    cs1_pn = param("cs1_pn");
    seed = $rtoi(param("seed"));
    noise_on = $rtoi(param("noise"));

    if (decision + dead >= period / 2)
      $fatal(1, "demure_loop: the bridge must settle within phase 2 (decision %g s, dead time %g s)",
             decision, dead);
    if (vq_y1_pos <= 0 || vq_y2_pos <= 0 || vq_y1_neg >= 0 || vq_y2_neg >= 0)
      $fatal(1, "demure_loop: trip points must straddle zero");

    rf_p = rf * (1 + rf_pn / 2);
    rf_n = rf * (1 - rf_pn / 2);
    rc_p = rcancel * (1 + cancel_pn / 2);
    rc_n = rcancel * (1 - cancel_pn / 2);
    cs1_pa = cs1 / 2 * (1 + cs1_pn / 2);
    cs1_pb = cs1_pa;
    cs1_na = cs1 / 2 * (1 - cs1_pn / 2);
    cs1_nb = cs1_na;
    g_p = 1 / rf_p + 1 / rc_p + 1 / rvss;
    g_n = 1 / rf_n + 1 / rc_n + 1 / rvss;
    dump_share = 1 - $exp(-period / 2 * 2 * 3.141592653589793 * ota1_ugb * ci1 / (ci1 + cs1));

    // white samples of S fs / 2 each; pole k holds 2 K ln(r) / (pi f_k) below its corner f_k,
    // so the bank sums to K / f between its end poles
    white_sigma = $sqrt(noise_white / period / 2);
    for (int k = 0; k < POLES; k++) begin
      real corner, level;
      corner = 2.0 * 10.0 ** (k / 2.0);
      pole_keep[k] = $exp(-2 * 3.141592653589793 * corner * period);
      level = 2 * noise_flicker * $ln($sqrt(10.0)) / (3.141592653589793 * corner);
      pole_drive[k] = (1 - pole_keep[k]) * $sqrt(level / period / 2);
      pole_state[k] = 0;
    end

    y1 = 0;
    y2 = 0;
    i_lag = 0;
    i_cancel = 0;
    i_load = 0;
    time_now = 0;
    q = 2'b00;
    code_held = 0;
    code_sampled = 0;
    out_v = 0;
    y1_v = 0;
    y2_v = 0;
  end

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // integrator outputs end at the rails
  function automatic real clip(input real value);
    return value > vdd ? vdd : (value < -vdd ? -vdd : value);
  endfunction

  function automatic int code_of(input logic [1:0] pins);
    return pins[0] ? (pins[1] ? -1 : 1) : 0;
  endfunction

  // three-level decision on the rising edge: each comparator trips on the line through its two
  // measured trip points, y1 / vq_y1 + y2 / vq_y2 = 1
  function automatic int decide(input real y1_now, input real y2_now);
    logic up, down;
    up = y1_now / vq_y1_pos + y2_now / vq_y2_pos >= 1;
    down = y1_now / vq_y1_neg + y2_now / vq_y2_neg >= 1;
    return (up && !down) ? 1 : ((down && !up) ? -1 : 0);
  endfunction

  // one half-bridge pin: 1 high switch on, 0 low switch on, 2 both off; current leaves the pin
  function automatic real pin_level(input int drive, input real current, input real supply);
    if (drive == 1)
      return supply - current * rp;
    if (drive == 0)
      return -current * rn;
    return current > 0 ? -diode : supply + diode;
  endfunction

  // differential charge CS1 dumps for a sampled code: the halves at VSS in phase 1 push
  // C VREF each when their plates go to VREF in phase 2
  function automatic real dac_charge(input int code);
    real to_p, to_n;
    to_p = (code == -1) ? (cs1_pa + cs1_pb) * vref : ((code == 0) ? cs1_pb * vref : 0);
    to_n = (code == 1) ? (cs1_na + cs1_nb) * vref : ((code == 0) ? cs1_nb * vref : 0);
    return to_n - to_p;
  endfunction

  // charge a first-order lag passes in a stretch of constant drive, and its current at the end
  task automatic lag(input real drive, input real length, input real delay, inout real current,
                     output real charge);
    real settle;
    settle = $exp(-length / delay);
    charge = drive * length + (current - drive) * delay * (1 - settle);
    current = drive + (current - drive) * settle;
  endtask

  // run one stretch of constant bridge drive: the RF and cancel lags, CI1, the receiver and the output area
  real area;
  task automatic stretch(input int drive_p, input int drive_n, input real length, input real noise_v);
    real supply, v_hp, v_hn, v_cx, drive, cancel, rf_charge, cancel_charge, v_d, node, load_final, decay;
    supply = pvdd + ripple_v * $sin(2 * 3.141592653589793 * ripple_hz * time_now);
    v_hp = pin_level(drive_p, i_load, supply);
    v_hn = pin_level(drive_n, -i_load, supply);
    v_cx = (drive_p == 0 && drive_n == 0) ? vdd : 0;

    // bridge drive through RF with the continuous-time noise in series, and CX through the cancel resistors
    drive = (v_hp + noise_v / 2) / rf_p - (v_hn - noise_v / 2) / rf_n;
    cancel = v_cx * (1 / rc_p - 1 / rc_n);
    lag(drive, length, rf_delay, i_lag, rf_charge);
    lag(cancel, length, cancel_delay, i_cancel, cancel_charge);

    // summing nodes away from ground: ota1's finite gain and offset, and the common mode
    // through unequal sides
    v_d = -y1 / ota1_gain + ota1_offset;
    node = -(sum_cm + v_d / 2) * g_p + (sum_cm - v_d / 2) * g_n;

    y1 = clip(y1 - (rf_charge + cancel_charge + node * length) / ci1);

    // receiver, 32 ohm and its inductor
    load_final = (v_hp - v_hn) / rload;
    decay = $exp(-length * rload / lload);
    i_load = load_final + (i_load - load_final) * decay;
    area = area + (v_hp - v_hn) * length;
    time_now = time_now + length;
  endtask

  function automatic int side_drive(input int code, input int side);
    return (code == side) ? 1 : 0;
  endfunction

  always @(negedge clk)
    code_sampled <= code_of(d);

  always @(posedge clk) begin
    int code_new, code_last, p_old, p_new, n_old, n_new, p_mid, n_mid;
    real noise_v, dump, y1_sampled;

    // decide on the state at the edge
    code_last = code_held;
    code_new = decide(y1, y2);
    code_held = code_new;
    y1_v = y1;
    y2_v = y2;

    // continuous-time noise for this clock: white plus the flicker bank
    noise_v = 0;
    if (noise_on != 0) begin
      noise_v = white_sigma * gauss();
      for (int k = 0; k < POLES; k++) begin
        pole_state[k] = pole_keep[k] * pole_state[k] + pole_drive[k] * gauss();
        noise_v = noise_v + pole_state[k];
      end
    end

    // bridge: old state until the decision, both switches off on a changing side, then the new state
    p_old = side_drive(code_last, 1);
    n_old = side_drive(code_last, -1);
    p_new = side_drive(code_new, 1);
    n_new = side_drive(code_new, -1);
    p_mid = (p_old == p_new) ? p_new : 2;
    n_mid = (n_old == n_new) ? n_new : 2;
    area = 0;
    stretch(p_old, n_old, decision, noise_v);
    stretch(p_mid, n_mid, dead, noise_v);
    stretch(p_new, n_new, period / 2 - decision - dead, noise_v);

    // phase 2: CS1 dumps the code sampled in the last phase 1, settling with ota1's bandwidth
    dump = dac_charge(code_sampled) + cs1 * (-y1 / ota1_gain + ota1_offset);
    if (noise_on != 0)
      dump = dump + cs1 * $sqrt(ktc) * gauss();
    y1 = clip(y1 + dump * dump_share / ci1);
    y1_sampled = y1;

    // phase 1: int2 takes the y1 it sampled at the end of phase 2
    stretch(p_new, n_new, period / 2, noise_v);
    y2 = clip(int2_keep * y2 + int2_gain * y1_sampled);

    out_v = area / period;
    q = (code_new == 1) ? 2'b01 : ((code_new == -1) ? 2'b11 : 2'b00);
  end

endmodule
