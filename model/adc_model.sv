// Real-number model of the tupwin analog core: sampled charge, split DAC, VCMP and comparator.
`timescale 1ns/1ps
module adc_model (
  input  real        vin,             // V at the VIN pin
  input  logic [9:0] dac,             // a set bit pulls its bottom plate to ground
  input  logic [2:0] rng,
  input  logic       track,
  input  logic       connect,
  input  logic       sel_lo,
  input  logic       sel_hi,
  input  logic       strobe,
  output logic       decision
);

  localparam int BOTTOMS = 13;        // dac[9:0], then the three range bottoms
  localparam real UNIT = 74.9e-15;    // one unit of the drawn array, typical corner

  // PARAMETERS
  // Typical-corner values of the model bench, replaced line by line from the file named by +model_params. Capacitances are the
  // coupling of each bottom plate to the two floating nodes, top (joined with cmp_in while connect is
  // high) and top_lsb, and the self capacitances of those nodes to everything held still.
  real vref, vcmp, vrst;
  real vcal_lo, vcal_hi;              // the calibration sources, which do not sag with the DAC's VREF
  real c_bottom_top [BOTTOMS];
  real c_bottom_lsb [BOTTOMS];
  real c_top;                         // top with cmp_in joined
  real c_cmp;                         // cmp_in alone, held at vrst while top tracks
  real c_lsb;
  real c_bridge;                      // top to top_lsb
  real q_top [3];                     // charge that the sample switch leaves on top: q0 + q1 VIN + q2 VIN^2
  real q_lsb [2];                     // charge that the park switch leaves on top_lsb: q0 + q1 VIN
  real offset;                        // comparator input offset
  real noise_decision;                // rms, input-referred, a draw at every strobe
  real noise_sample;                  // rms, kT/C of the sampled charge, a draw at every sample
  integer noise_seed;
  bit noise_on;

  initial begin
    string path;
    vref     = 1.2;
    vcmp     = 0.8997;
    vrst     = 0.8997;
    vcal_lo  = 0.15;
    vcal_hi  = 1.05;
    c_top    = 2.748e-12;
    c_cmp    = 57.3e-15;
    c_lsb    = 2.444e-12;
    c_bridge = 76.3e-15;
    for (int bit_index = 0; bit_index < BOTTOMS; bit_index++) begin
      c_bottom_top[bit_index] = 0.0;
      c_bottom_lsb[bit_index] = 0.0;
    end
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      c_bottom_lsb[bit_index]     = (1 << bit_index) * UNIT;
      c_bottom_top[bit_index + 5] = (1 << bit_index) * UNIT;
    end
    for (int bit_index = 10; bit_index < BOTTOMS; bit_index++)
      c_bottom_top[bit_index] = UNIT;
    q_top          = '{-17.80e-15, -1.33e-15, -2.42e-15};
    q_lsb          = '{3.65e-15, -0.15e-15};
    offset         = 0.0;
    noise_decision = 0.0;
    noise_sample   = 0.0;
    noise_seed     = 1;
    noise_on       = 1'b0;

    if ($value$plusargs("model_params=%s", path))
      read_parameters(path);
    if ($value$plusargs("noise_seed=%d", noise_seed))
      noise_on = 1'b1;
  end

  task automatic read_parameters(input string path);
    integer file, count;
    string key;
    real value;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("adc_model: cannot open %s", path);
      $fatal(1);
    end
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", key, value);
      if (count == 2)
        set_parameter(key, value);
      else if (count > 0 || !$feof(file)) begin
        $display("adc_model: unreadable line in %s after '%s'", path, key);
        $fatal(1);
      end
    end
    $fclose(file);
  endtask

  task automatic set_parameter(input string key, input real value);
    integer index;
    if ($sscanf(key, "c_bottom_top_%d", index) == 1 && index >= 0 && index < BOTTOMS)
      c_bottom_top[index] = value;
    else if ($sscanf(key, "c_bottom_lsb_%d", index) == 1 && index >= 0 && index < BOTTOMS)
      c_bottom_lsb[index] = value;
    else if ($sscanf(key, "q_top_%d", index) == 1 && index >= 0 && index < 3)
      q_top[index] = value;
    else if ($sscanf(key, "q_lsb_%d", index) == 1 && index >= 0 && index < 2)
      q_lsb[index] = value;
    else if (key == "vref")           vref = value;
    else if (key == "vcmp")           vcmp = value;
    else if (key == "vrst")           vrst = value;
    else if (key == "vcal_lo")        vcal_lo = value;
    else if (key == "vcal_hi")        vcal_hi = value;
    else if (key == "c_top")          c_top = value;
    else if (key == "c_cmp")          c_cmp = value;
    else if (key == "c_lsb")          c_lsb = value;
    else if (key == "c_bridge")       c_bridge = value;
    else if (key == "offset")         offset = value;
    else if (key == "noise_decision") noise_decision = value;
    else if (key == "noise_sample")   noise_sample = value;
    else begin
      $display("adc_model: unknown parameter '%s'", key);
      $fatal(1);
    end
  endtask

  // BOTTOM PLATES
  // The range bottoms follow vs while tracking; everything else is an inverter from VREF.
  function automatic real bottom(input int index, input bit tracking, input real vs);
    if (index < 10)
      return dac[index] ? 0.0 : vref;
    else if (tracking)
      return vs;
    else
      return rng[index - 10] ? 0.0 : vref;
  endfunction

  function automatic real gauss();
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  // CHARGE ON THE FLOATING NODES
  //   q_t = c_top v_t - c_bridge v_l - sum c_bottom_top[i] v_b[i]
  //   q_l = c_lsb v_l - c_bridge v_t - sum c_bottom_lsb[i] v_b[i]
  // are fixed when tracking ends, and each strobe solves the pair for v_t.
  real charge_top, charge_lsb;
  bit  joined;

  always @(negedge track) begin
    real vs, v_top;
    vs = sel_lo ? vcal_lo : sel_hi ? vcal_hi : vin;
    v_top = vs + (noise_on ? noise_sample * gauss() : 0.0);
    charge_top = (c_top - c_cmp) * v_top - c_bridge * vref
               + q_top[0] + q_top[1] * vs + q_top[2] * vs * vs;
    charge_lsb = c_lsb * vref - c_bridge * v_top + q_lsb[0] + q_lsb[1] * vs;
    for (int index = 0; index < BOTTOMS; index++) begin
      charge_top -= c_bottom_top[index] * bottom(index, 1'b1, vs);
      charge_lsb -= c_bottom_lsb[index] * bottom(index, 1'b1, vs);
    end
    joined = 1'b0;
  end

  // cmp_in brings its reset charge when the iso switch closes
  always @(posedge connect) begin
    if (!joined) charge_top += c_cmp * vrst;
    joined = 1'b1;
  end

  function automatic real top_voltage();
    real drive_top, drive_lsb, determinant;
    drive_top = charge_top;
    drive_lsb = charge_lsb;
    for (int index = 0; index < BOTTOMS; index++) begin
      drive_top += c_bottom_top[index] * bottom(index, 1'b0, 0.0);
      drive_lsb += c_bottom_lsb[index] * bottom(index, 1'b0, 0.0);
    end
    determinant = c_top * c_lsb - c_bridge * c_bridge;
    return (drive_top * c_lsb + drive_lsb * c_bridge) / determinant;
  endfunction

  // COMPARATOR
  always @(posedge strobe) begin
    real difference;
    difference = top_voltage() - vcmp - offset + (noise_on ? noise_decision * gauss() : 0.0);
    decision <= difference > 0.0;
  end

  initial decision = 1'b0;

endmodule
