`timescale 1ns / 1ps

module column_model #(
  parameter string PARAMS = "",      // "name value" lines from the model bench; "" keeps typical defaults
  parameter int    SEED = 1,         // noise sequence
  parameter int    DRAW = 0,         // mismatch draw, 0 is the nominal column
  parameter real   GAIN_ERROR = 0.0, // fractional error of the uncalibrated gain (0.18 = +18%)
  parameter real   NOISE_SCALE = 1.0 // 0 silences the noise
) (
  input  logic [5:0] trim,
  input  logic       half, gain_hi, bal, az, latch, ref_step, rs, rst, tx,
  input  logic [2:0] rd_sel,
  input  real        charge_v,       // FD's drop at the next tx, volts
  input  real        temp_c,         // die temperature, degrees C
  output logic       comp,
  output real        out_v           // differential output change since az fell, volts
);

  localparam real PI = 3.141592653589793;
  localparam int FLICKER_SECTIONS = 20;

  // defaults are the model bench's figures at tt

  // pair at the balanced point, siemens
  real gm_cs = 31.0e-6;
  real gm_cg = 47.6e-6;
  real g_out = 0.37e-6;

  // load resistance, ohms: the base with every bit clear, the increment of each set bit
  // and of the half-step segment
  real rl_base = 232.2e3;
  real rl_bit [0:5] = '{1.85e3, 3.66e3, 7.21e3, 14.68e3, 29.61e3, 59.49e3};
  real rl_half = 0.93e3;

  // output = -G (x + nl_a2 x^2 + nl_a3 x^3) for a drop x of FD from its balanced level
  real nl_a2 = 0.334;
  real nl_a3 = -1.96;

  // input-referred noise density: noise_white + noise_flicker / f (V^2/Hz), the white part
  // rolled off at noise_pole; ktc_v is sampled once a read, when az opens
  real noise_white = 3.45e-15;
  real noise_flicker = 7.16e-10;
  real noise_pole = 1.36e6;
  real flicker_low = 10.0;
  real ktc_v = 24.3e-6;

  // az release to latch in a 10x read, seconds
  real read_interval = 5.5e-6;

  // comparator offset sigma and noise, referred to the differential output ahead of sample_sub
  real attenuation = 0.42;
  real comp_offset_sigma = 73e-6;
  real comp_noise = 137e-6;

  // column-to-column spread of the uncalibrated gain, relative
  real gain_sigma = 0.0141;

  // gain's temperature coefficient at a fixed code, per kelvin of the gain at 27 C; the gain
  // composed from the block runs holds at temp_ref
  real gain_tc = -0.00031;
  real temp_ref = 27.0;

  // calibration steps and levels on rd, volts: the balance at vb_cal, the reset stored rd_store
  // below it and the second sample rd_step lower; the model bench sets the ladder's rd_store,
  // and the default of 0 keeps the logic bench's chord, whose cases are tuned to it
  real rd_step = 0.030;
  real rd_store = 0.0;
  real ref_units = 10.0;
  real ref_ratio_error = 0.0;
  real vb = 1.71;
  real vb_cal = 1.615;
  real v_top = 2.0;

  // 1x follower
  real follower_gain = 0.808;
  real clip_1x_v = 1.52;

  // drops of FD below the balance at the gain row's quarter and three-quarter reads
  real read_low = 0.0119;
  real read_high = 0.0348;

  // state
  real gain_draw = 1.0;
  real offset_draw = 0.0;
  real fd = 1.71;
  real fd_az = 1.71;
  real fd_balance = 1.71;
  real ref_level = 0.0;
  real ref_az = 0.0;
  real noise_az = 0.0;
  real noise_held = 0.0;
  real flicker_state [0:FLICKER_SECTIONS-1];
  real flicker_tau [0:FLICKER_SECTIONS-1];
  real flicker_sigma = 0.0;
  int   flicker_count = 0;
  real white_state = 0.0;
  real noise_time = 0.0;
  integer noise_seed = SEED;
  integer draw_seed = DRAW;

  function automatic real load_resistance(input int code, input bit half_closed);
    real resistance;
    resistance = rl_base + (half_closed ? rl_half : 0.0);
    for (int k = 0; k < 6; k++)
      if (code[k]) resistance += rl_bit[k];
    return resistance;
  endfunction

  // G = gm RL with gm the series value of the two sides, 2 / (1/gm_cs + 1/gm_cg)
  function automatic real gain_at(input int code, input bit half);
    real load_eff;
    load_eff = 1.0 / (1.0 / load_resistance(code, half) + g_out);
    return 2.0 * load_eff / (1.0 / gm_cs + 1.0 / gm_cg) * (1.0 + GAIN_ERROR) * gain_draw
           * (1.0 + gain_tc * (temp_c - 27.0)) / (1.0 + gain_tc * (temp_ref - 27.0));
  endfunction

  // normalised output for a drop of FD below the level at which the pair was balanced
  function automatic real transfer(input real drop);
    return drop + nl_a2 * drop ** 2 + nl_a3 * drop ** 3;
  endfunction

  // slope between the quarter and three-quarter reads, as the gain row
  function automatic real read_gain(input int code, input bit half);
    return gain_at(code, half) * (transfer(read_high) - transfer(read_low)) / (read_high - read_low);
  endfunction

  // the gain that a calibration decision compares with 10: the chord between the stored reset
  // and the second sample, both below the balance, against the reference's ten units
  function automatic real chord_gain(input int code, input bit half);
    return gain_at(code, half) * (transfer(rd_store + rd_step) - transfer(rd_store)) / rd_step
           * 10.0 / (ref_units * (1.0 + ref_ratio_error));
  endfunction

  // input-referred noise from 1 kHz to 1 MHz, as .noise integrates it
  function automatic real input_noise();
    return $sqrt(noise_white * PI * noise_pole / 2.0 + noise_flicker * $ln(1.0e3));
  endfunction

  // rms of the noise between the reset sample and a latch an interval later, from the
  // sections of start_noise, with the sampled kT/C once
  function automatic real read_noise(input real interval);
    real variance, section_variance, tau;
    variance = ktc_v ** 2;
    section_variance = noise_flicker / (2.0 / $ln(10.0));
    for (int k = 0; k < flicker_sections(); k++) begin
      tau = 1.0 / (2.0 * PI * flicker_low * 10.0 ** (0.5 * k));
      variance += 2.0 * section_variance * (1.0 - $exp(-interval / tau));
    end
    variance += 2.0 * noise_white * PI * noise_pole / 2.0 * (1.0 - $exp(-2.0 * PI * noise_pole * interval));
    return $sqrt(variance);
  endfunction

  function automatic real dynamic_range_db();
    real full_scale;
    full_scale = (clip_1x_v < 0.8) ? clip_1x_v : 0.8;
    return 20.0 * $log10(full_scale / read_noise(read_interval));
  endfunction

  // two sections a decade from flicker_low up to the white section's pole, above which the
  // density falls as the column's does
  function automatic int flicker_sections();
    int count;
    count = $rtoi($floor(2.0 * $log10(noise_pole / flicker_low) + 1.0e-9)) + 1;
    if (count < 1) count = 1;
    if (count > FLICKER_SECTIONS) count = FLICKER_SECTIONS;
    return count;
  endfunction

  function automatic real noise_gaussian();
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real draw_gaussian();
    return $dist_normal(draw_seed, 0, 1000000) / 1.0e6;
  endfunction

  // the controller never drives codes 5 to 7
  function automatic real rd_level(input logic [2:0] select);
    case (select)
      3'd0: return vb;
      3'd1: return vb_cal;
      3'd2: return vb_cal - rd_store;
      3'd3: return vb_cal - rd_store - rd_step;
      3'd4: return v_top;
      default: begin
        if (!$isunknown(select)) $error("column_model: rd_sel %0d is no ladder level", select);
        return v_top;
      end
    endcase
  endfunction

  // parameters from the model bench, by name
  // Icarus fails at run time on a case statement over a string, so the names are compared
  // one by one
  task automatic set_parameter(input string name, input real value);
    if (name == "gm_cs") gm_cs = value;
    else if (name == "gm_cg") gm_cg = value;
    else if (name == "g_out") g_out = value;
    else if (name == "rl_base") rl_base = value;
    else if (name == "rl_bit0") rl_bit[0] = value;
    else if (name == "rl_bit1") rl_bit[1] = value;
    else if (name == "rl_bit2") rl_bit[2] = value;
    else if (name == "rl_bit3") rl_bit[3] = value;
    else if (name == "rl_bit4") rl_bit[4] = value;
    else if (name == "rl_bit5") rl_bit[5] = value;
    else if (name == "rl_half") rl_half = value;
    else if (name == "nl_a2") nl_a2 = value;
    else if (name == "nl_a3") nl_a3 = value;
    else if (name == "noise_white") noise_white = value;
    else if (name == "noise_flicker") noise_flicker = value;
    else if (name == "noise_pole") noise_pole = value;
    else if (name == "flicker_low") flicker_low = value;
    else if (name == "ktc_v") ktc_v = value;
    else if (name == "attenuation") attenuation = value;
    else if (name == "comp_offset_sigma") comp_offset_sigma = value;
    else if (name == "comp_noise") comp_noise = value;
    else if (name == "gain_sigma") gain_sigma = value;
    else if (name == "gain_tc") gain_tc = value;
    else if (name == "temp_ref") temp_ref = value;
    else if (name == "read_interval") read_interval = value;
    else if (name == "rd_step") rd_step = value;
    else if (name == "rd_store") rd_store = value;
    else if (name == "ref_units") ref_units = value;
    else if (name == "ref_ratio_error") ref_ratio_error = value;
    else if (name == "vb") vb = value;
    else if (name == "vb_cal") vb_cal = value;
    else if (name == "v_top") v_top = value;
    else if (name == "follower_gain") follower_gain = value;
    else if (name == "clip_1x_v") clip_1x_v = value;
    else if (name == "read_low") read_low = value;
    else if (name == "read_high") read_high = value;
    else $fatal(1, "column_model: unknown parameter %s", name);
  endtask

  task automatic read_line(input string line);
    string name;
    real value;
    int count;
    if (line.len() == 0) return;
    count = $sscanf(line, "%s %f", name, value);
    if (count <= 0 || name.len() == 0 || name[0] == "#") return;
    if (count != 2) $fatal(1, "column_model: no value in \"%s\"", line);
    set_parameter(name, value);
  endtask

  // PARAMS holds the lines themselves (separated by newlines or semicolons) or, with no
  // blank in it, the name of a file of such lines
  task automatic read_parameters();
    int start, file;
    string given, text, name;
    real value;
    bit is_file;

    // Icarus passes an empty string override as NUL characters, which are dropped here
    given = PARAMS;
    text = "";
    for (int i = 0; i < given.len(); i++)
      if (given[i] != 8'd0) text = {text, given.substr(i, i)};

    is_file = text.len() > 0;
    for (int i = 0; i < text.len(); i++)
      if (text[i] == " " || text[i] == "\t" || text[i] == "\n" || text[i] == ";")
        is_file = 0;

    if (is_file) begin
      file = $fopen(text, "r");
      if (file == 0) $fatal(1, "column_model: cannot open %s", text);
      while ($fscanf(file, "%s", name) == 1) begin
        if ($fscanf(file, "%f", value) != 1) $fatal(1, "column_model: no value for %s in %s", name, text);
        set_parameter(name, value);
      end
      $fclose(file);
    end else begin
      start = 0;
      for (int i = 0; i <= text.len(); i++)
        if (i == text.len() || text[i] == "\n" || text[i] == ";") begin
          if (i > start) read_line(text.substr(start, i - 1));
          start = i + 1;
        end
    end
  endtask

  // noise as first-order sections advanced exactly to the present time: one at noise_pole
  // for the white part, and equal-variance sections two a decade for the 1/f part, whose sum
  // approaches noise_flicker / f
  task automatic start_noise();
    real sections_per_neper;
    sections_per_neper = 2.0 / $ln(10.0);
    flicker_sigma = $sqrt(noise_flicker / sections_per_neper);
    flicker_count = flicker_sections();
    for (int k = 0; k < flicker_count; k++) begin
      flicker_tau[k] = 1.0 / (2.0 * PI * flicker_low * 10.0 ** (0.5 * k));
      flicker_state[k] = flicker_sigma * noise_gaussian();
    end
    white_state = $sqrt(noise_white * PI * noise_pole / 2.0) * noise_gaussian();
    noise_time = $realtime * 1.0e-9;
  endtask

  task automatic sample_noise(output real value);
    real now, step, decay, white_sigma;
    now = $realtime * 1.0e-9;
    step = now - noise_time;
    noise_time = now;
    value = 0.0;
    for (int k = 0; k < flicker_count; k++) begin
      decay = $exp(-step / flicker_tau[k]);
      flicker_state[k] = flicker_state[k] * decay
                         + flicker_sigma * $sqrt(1.0 - decay ** 2) * noise_gaussian();
      value += flicker_state[k];
    end
    white_sigma = $sqrt(noise_white * PI * noise_pole / 2.0);
    decay = $exp(-2.0 * PI * noise_pole * step);
    white_state = white_state * decay + white_sigma * $sqrt(1.0 - decay ** 2) * noise_gaussian();
    value = NOISE_SCALE * (value + white_state);
  endtask

  initial begin
    read_parameters();
    if (DRAW != 0) begin
      draw_seed = 7919 * DRAW + 17;
      gain_draw = 1.0 + gain_sigma * draw_gaussian();
      offset_draw = comp_offset_sigma * draw_gaussian();
    end
    fd = vb;
    fd_az = vb;
    fd_balance = vb;
    start_noise();
    comp = 1'b0;
  end

  // floating diffusion: on rd in reset, lowered by the charge at each transfer; FD follows rd
  // 1 ps late, so that a balance that ends on the clock edge that moves rd holds the old level
  always @(rst, rd_sel, vb, vb_cal, rd_store, rd_step, v_top)
    if (rst) fd <= #0.001 rd_level(rd_sel);

  always @(posedge tx)
    if (!rst) fd = fd - charge_v;

  // the balance holds the pair's split at the level FD has while bal is high
  always @(bal, fd)
    if (bal) fd_balance = fd;

  always @(ref_step, ref_units, rd_step, ref_ratio_error)
    ref_level = ref_step ? -ref_units * rd_step * (1.0 + ref_ratio_error) : 0.0;

  // reset sample, with its kT/C
  always @(negedge az) begin
    fd_az = fd;
    ref_az = ref_level;
    sample_noise(noise_az);
    noise_az += NOISE_SCALE * ktc_v * noise_gaussian();
    noise_held = 0.0;
  end

  // output: the signal since az fell, and the noise sampled at the last latch; at 10x both
  // samples go through the transfer about the balance
  function automatic real output_now();
    real drop;
    drop = fd_az - fd;
    if (az)
      return 0.0;
    else if (gain_hi)
      return -gain_at(trim, half) * (transfer(fd_balance - fd) - transfer(fd_balance - fd_az) + noise_held);
    else
      return -follower_gain * (((drop > clip_1x_v) ? clip_1x_v : drop) + noise_held);
  endfunction

  always @(az, gain_hi, trim, half, fd, fd_az, fd_balance, noise_held, temp_c)
    out_v = output_now();

  // decision: the preamplifier sees the output step less the reference step, and comp
  // high means the output fell further than the reference (G above 10 in calibration)
  always @(posedge latch) begin
    real noise_latch, preamp_input;
    sample_noise(noise_latch);
    noise_held = noise_latch - noise_az;
    preamp_input = attenuation * (output_now() - (ref_level - ref_az) + offset_draw
                                  + NOISE_SCALE * comp_noise * noise_gaussian());
    comp <= preamp_input < 0.0;
  end

endmodule
