`timescale 1ns / 1ps

module resonator #(parameter int STAGE = 1) (
  input logic p1,
  input logic p1e,
  input logic p2,
  input logic p2e,
  input logic [1:0] state,
  input real in_p,
  input real in_n,
  input real ref_p,
  input real ref_n,
  input real y2p,
  input real y2n,
  output real out_p,
  output real out_n
);
  import parameter_file::*;

  localparam string STATE_NAMES[4] = '{"as", "bs", "ax", "bx"};
  localparam string SIDE_NAMES[2] = '{"y2p", "y2n"};

  // circuit
  real vcm, gain, swing, cp;
  real tau_reconnect, tau_transfer, t_reconnect, t_transfer;
  real cs[2], cg[2];
  int cg_side[2];
  real cr[2][2];
  real loss[4], residual[4], intrinsic[4];
  real couple_top[2][2];
  real couple_pair[2][2][2];

  // charge of each floating island, relative to ground
  real q_pair[2][2];
  real q_node[2];
  real q_top[2];
  real y2_now[2], ref_now[2];

  // present use
  int pair, crossed;
  bit connected, joined, residual_on;
  real y, y_start, t_event, tau_event;

  // Half 0 holds sn and drives outp, half 1 holds sp and drives outn. A pair
  // capacitor serves half 0 in straight wiring when it is capacitor p, and in
  // crossed wiring when it is capacitor n.
  function automatic int capacitor(int half);
    return half ^ crossed;
  endfunction

  function automatic real output_level(int half, real value);
    return half == 0 ? vcm + value / 2 : vcm - value / 2;
  endfunction

  // total capacitance, charge and driven terms of one summing island
  function automatic void island(int half, output real total, output real charge, output real driven,
                                 output real feedback);
    int c = capacitor(half);
    feedback = cr[pair][c];
    total = feedback + cp;
    charge = q_pair[pair][c] + q_node[half];
    driven = 0.0;
    for (int side = 0; side < 2; side++) begin
      total += couple_pair[pair][c][side];
      driven += couple_pair[pair][c][side] * y2_now[side];
    end
    if (joined) begin
      total += cs[half] + cg[half];
      charge += q_top[half];
      driven += cs[half] * ref_now[half] + cg[half] * vcm;
      for (int side = 0; side < 2; side++) begin
        total += couple_top[half][side];
        driven += couple_top[half][side] * y2_now[side];
      end
    end
  endfunction

  function automatic real summing_node(int half, real value);
    real total, charge, driven, feedback;
    island(half, total, charge, driven, feedback);
    return (charge + feedback * output_level(half, value) + driven) / total;
  endfunction

  // Charge on each island, the OTA gain across the summing nodes and its
  // common-mode loop at vcm fix the output. Finite gain enters through the
  // feedback factor of each island.
  function automatic real settled_output();
    real total[2], charge[2], driven[2], feedback[2], level[2], share[2];
    for (int half = 0; half < 2; half++) begin
      island(half, total[half], charge[half], driven[half], feedback[half]);
      level[half] = (charge[half] + driven[half] + feedback[half] * vcm) / total[half];
      share[half] = feedback[half] / (2 * total[half]);
    end
    return -gain * (level[0] - level[1]) / (1 + gain * (share[0] + share[1]));
  endfunction

  function automatic void settle();
    real target = settled_output();
    y = target + (y_start - target) * $exp(-t_event / tau_event);
    if (y > swing) y = swing;
    if (y < -swing) y = -swing;
    out_p = output_level(0, y);
    out_n = output_level(1, y);
  endfunction

  function automatic void sense();
    y2_now[0] = y2p;
    y2_now[1] = y2n;
    ref_now[0] = ref_p;
    ref_now[1] = ref_n;
  endfunction

  function automatic void reset();
    for (int p = 0; p < 2; p++)
      for (int c = 0; c < 2; c++) q_pair[p][c] = 0.0;
    for (int half = 0; half < 2; half++) begin
      q_node[half] = cp * vcm;
      q_top[half] = 0.0;
    end
    y = 0.0;
    connected = 0;
    joined = 0;
    out_p = vcm;
    out_n = vcm;
  endfunction

  // reconnection in p1, output to the inverted stored value
  function automatic void reconnect(int pair_state);
    pair = pair_state & 1;
    crossed = pair_state >> 1;
    connected = 1;
    joined = 0;
    y_start = y;
    t_event = t_reconnect;
    tau_event = tau_reconnect;
    settle();
  endfunction

  // top plates leave vcm at the fall of p1e
  function automatic void sample(real plate_p, real plate_n);
    real plate[2];
    plate[0] = plate_p;
    plate[1] = plate_n;
    for (int half = 0; half < 2; half++) begin
      q_top[half] = cs[half] * (vcm - plate[half]) + cg[half] * (vcm - y2_now[cg_side[half]]);
      for (int side = 0; side < 2; side++)
        q_top[half] += couple_top[half][side] * (vcm - y2_now[side]);
    end
  endfunction

  // charge transfer in p2
  function automatic void transfer();
    joined = 1;
    y_start = y;
    t_event = t_transfer;
    tau_event = tau_transfer;
    settle();
  endfunction

  // The measured loss of a state already holds what the finite gain and the
  // settling lose here, so only the remainder is taken off the parked value.
  function automatic void park(int pair_state);
    for (int half = 0; half < 2; half++) begin
      int c = capacitor(half);
      real node = summing_node(half, y);
      real level = output_level(half, y);
      q_pair[pair][c] = cr[pair][c] * (node - level);
      for (int side = 0; side < 2; side++)
        q_pair[pair][c] += couple_pair[pair][c][side] * (node - y2_now[side]);
      if (residual_on) q_pair[pair][c] -= residual[pair_state] * cr[pair][c] * (vcm - level);
      q_node[half] = cp * node;
    end
    connected = 0;
    joined = 0;
  endfunction

  // a pair as parked after a use in the given state with the output at value
  function automatic void preset(int pair_state, real value, real y2p_value, real y2n_value);
    pair = pair_state & 1;
    crossed = pair_state >> 1;
    y2_now[0] = y2p_value;
    y2_now[1] = y2n_value;
    for (int half = 0; half < 2; half++) begin
      int c = capacitor(half);
      real node = output_level(half, -value / gain);
      q_pair[pair][c] = cr[pair][c] * (node - output_level(half, value));
      for (int side = 0; side < 2; side++)
        q_pair[pair][c] += couple_pair[pair][c][side] * (node - y2_now[side]);
      q_node[half] = cp * node;
    end
    y = value;
    out_p = output_level(0, y);
    out_n = output_level(1, y);
  endfunction

  // Loss of each state in a dry run of this module with a stored packet and no
  // input, taken as the parked value against the pair's previous parked value.
  function automatic void calibrate();
    real parked[8];
    real packet = 0.1;
    residual_on = 0;
    reset();
    for (int side = 0; side < 2; side++) begin
      y2_now[side] = vcm;
      ref_now[side] = vcm;
    end
    preset(2, packet, vcm, vcm);
    preset(3, packet, vcm, vcm);
    for (int k = 0; k < 8; k++) begin
      reconnect(k % 4);
      sample(vcm, vcm);
      transfer();
      park(k % 4);
      parked[k] = y;
    end
    for (int k = 4; k < 8; k++) begin
      intrinsic[k % 4] = 1.0 - (-parked[k] / parked[k - 2]);
      residual[k % 4] = loss[k % 4] - intrinsic[k % 4];
    end
    reset();
    residual_on = 1;
  endfunction

  initial begin
    string index;
    index = STAGE == 1 ? "1" : "2";
    vcm = get("vcm");
    gain = get({"ota", index, "_gain"});
    swing = get({"ota", index, "_swing"});
    tau_reconnect = get({"tau", index, "_reconnect"});
    tau_transfer = get({"tau", index, "_transfer"});
    t_reconnect = get("t_reconnect");
    t_transfer = get("t_transfer");
    for (int s = 0; s < 4; s++) loss[s] = get({"loss", index, "_", STATE_NAMES[s]});

    if (STAGE == 1) begin
      cs[0] = get("cs1_p");
      cs[1] = get("cs1_n");
      cr[0][0] = get("cr1_a_p");
      cr[0][1] = get("cr1_a_n");
      cr[1][0] = get("cr1_b_p");
      cr[1][1] = get("cr1_b_n");
      cp = get("cp1");
      cg[0] = get("cg_p");
      cg[1] = get("cg_n");
      cg_side[0] = get("cg_p_side") > 0 ? 0 : 1;
      cg_side[1] = get("cg_n_side") > 0 ? 0 : 1;

      // A coupling onto an output-side pair plate or a Cs1 bottom plate draws
      // its charge from the driver of that plate, or moves a parked plate whose
      // partner carries no other capacitance, so it cannot reach an island.
      for (int side = 0; side < 2; side++) begin
        couple_top[0][side] = coupling(SIDE_NAMES[side], "tp");
        couple_top[1][side] = coupling(SIDE_NAMES[side], "tn");
        couple_pair[0][0][side] = coupling(SIDE_NAMES[side], "ap1");
        couple_pair[0][1][side] = coupling(SIDE_NAMES[side], "ap2");
        couple_pair[1][0][side] = coupling(SIDE_NAMES[side], "bp1");
        couple_pair[1][1][side] = coupling(SIDE_NAMES[side], "bp2");
      end
    end else begin
      cs[0] = get("cs2");
      cs[1] = get("cs2");
      for (int p = 0; p < 2; p++)
        for (int c = 0; c < 2; c++) cr[p][c] = get("cr2");
      cp = get("cp2");
      cg[0] = 0.0;
      cg[1] = 0.0;
      cg_side[0] = 0;
      cg_side[1] = 1;
      for (int half = 0; half < 2; half++)
        for (int side = 0; side < 2; side++) couple_top[half][side] = 0.0;
      for (int p = 0; p < 2; p++)
        for (int c = 0; c < 2; c++)
          for (int side = 0; side < 2; side++) couple_pair[p][c][side] = 0.0;
    end
    calibrate();
  end

  always @(posedge p1) begin
    sense();
    reconnect(int'(state));
  end

  always @(negedge p1e) begin
    sense();
    if (connected) settle();
    sample(in_p, in_n);
  end

  always @(posedge p2) begin
    sense();
    transfer();
  end

  always @(negedge p2e) begin
    sense();
    settle();
    park(state_of_use());
  end

  // y2 and the references move under a connected pair
  always @(y2p or y2n or ref_p or ref_n) begin
    if (connected) begin
      sense();
      settle();
    end
  end

  function automatic int state_of_use();
    return pair + 2 * crossed;
  endfunction

endmodule
