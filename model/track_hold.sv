// Real-number model of one dobber-track channel, from the pins to the outputs, stepped every picosecond.
`timescale 1ps / 1fs

module track_hold #(
  // defaults are the model bench's fit at typ_1p20V_27C; the bench overrides every one at its corner

  // INPUT NETWORK
  parameter real INPUT_GAIN = 0.99724,       // pins over half the open-circuit source
  parameter real INPUT_TAU = 9.41e-12,       // termination against the pair's gates
  parameter real INPUT_ZERO = 0.0,

  // DEGENERATED PAIR
  // pair current times the load, against gate-source voltage (differential)
  parameter real DRIVE_D1 = 1.3377,
  parameter real DRIVE_D3 = -2.63,
  parameter real DRIVE_D5 = -1.7,
  parameter real DRIVE_D7 = 40.0,
  // source nodes against that drive: pair current times the degeneration resistor
  parameter real DEGENERATION_Q1 = 0.6793,
  parameter real DEGENERATION_Q3 = -0.03,
  parameter real DEGENERATION_Q5 = -0.05,
  parameter real TAU_Z = 32.36e-12,          // resistor times the source nodes' capacitance
  parameter real TAU_G = 4.13e-12,           // resistor times the gate-source capacitance

  // LOAD
  // pair drive to output, (1 + s NUM1 + s^2 NUM2) / (1 + s DEN1 + s^2 DEN2); the negative NUM2 is
  // the right-half-plane zero through the gate-drain capacitance
  parameter real LOAD_NUM1 = 15.51e-12,
  parameter real LOAD_NUM2 = -6.07e-23,
  parameter real LOAD_DEN1 = 40.43e-12,
  parameter real LOAD_DEN2 = 3.47e-22,
  parameter real COMMON_C0 = 0.24420,        // buffer output common mode against differential pins
  parameter real COMMON_C2 = -0.00707,
  parameter real COMMON_C4 = 0.00062,

  // BUFFER OUTPUT
  // one side's output impedance with the sampler in hold, R (1 + s NUM1 + s^2 NUM2) / (1 + s DEN1 + s^2 DEN2)
  parameter real BUFFER_R = 26.77,
  parameter real BUFFER_NUM1 = 28.44e-12,
  parameter real BUFFER_NUM2 = 7.04e-23,
  parameter real BUFFER_DEN1 = 40.50e-12,
  parameter real BUFFER_DEN2 = 4.53e-22,

  // SAMPLER
  // polynomials in the hold node's offset from HOLD_CENTRE; the track ones are taken with PHI at
  // its level at the end of the track phase, where the clock driver lifts it above the supply
  parameter real HOLD_CENTRE = 0.24420,
  parameter real SWITCH_G0 = 43.30e-3,       // switch conductance in track
  parameter real SWITCH_G1 = -108.4e-3,
  parameter real SWITCH_G2 = -30.3e-3,
  parameter real SWITCH_G3 = 79.3e-3,
  parameter real TRACK_C0 = 282.2e-15,       // hold node capacitance in track, buffer side held
  parameter real TRACK_C1 = -14.8e-15,
  parameter real TRACK_C2 = 29.1e-15,
  parameter real TRACK_C3 = 4.1e-15,
  parameter real HOLD_C0 = 285.3e-15,        // and in hold
  parameter real HOLD_C1 = -15.8e-15,
  parameter real HOLD_C2 = 27.7e-15,
  parameter real HOLD_C3 = 1.4e-15,
  parameter real HOLDP_PEDESTAL0 = -6.34e-3, // held less tracked level
  parameter real HOLDP_PEDESTAL1 = 8.77e-3,
  parameter real HOLDP_PEDESTAL2 = 23.7e-3,
  parameter real HOLDP_PEDESTAL3 = 0.0,
  parameter real HOLDN_PEDESTAL0 = -6.34e-3,
  parameter real HOLDN_PEDESTAL1 = 8.77e-3,
  parameter real HOLDN_PEDESTAL2 = 23.7e-3,
  parameter real HOLDN_PEDESTAL3 = 0.0,
  parameter real NEAR_C = 4.354e-15,         // hold node to its own buffer output, in hold
  parameter real FAR_C = 4.336e-15,          // and to the opposite one, through the dummy
  parameter real LEAK_I0 = 0.296e-9,         // current into the hold node with all ends level
  parameter real LEAK_I1 = -1.41e-9,
  parameter real LEAK_G = 66.8e-12,          // off conductance of the switch, and of the dummy

  // OUTPUT BUFFER
  parameter real OUTPUT_O0 = 0.87493,        // follower output against hold node offset
  parameter real OUTPUT_O1 = 0.68775,
  parameter real OUTPUT_O2 = -0.10159,
  parameter real OUTPUT_O3 = -0.10563,
  parameter real OUTPUT_TAU = 9.64e-12,
  parameter real OUTPUT_ZERO = 4.67e-12
) (
  input real vin,                            // differential input at the pins, V
  input logic phi,                           // high to track
  output real outp,
  output real outn
);

  localparam real STEP = 1e-12;

  real gate, gate_lag, source, drive, load, load_first, load_second, common;
  real bufp, bufn, bufp_last, bufn_last;
  real holdp, holdn, outp_lag, outn_lag;
  real linearp, linearn;                      // hold nodes of the linear sampler that the load fit saw
  real excessp, excessn;                      // sampler current beyond that sampler's, last step
  real sagp, sagn, sagp_first, sagp_second, sagn_first, sagn_second;
  logic phi_last;

  // PAIR
  function automatic real pair(input real u);
    return u * (DRIVE_D1 + u * u * (DRIVE_D3 + u * u * (DRIVE_D5 + u * u * DRIVE_D7)));
  endfunction

  function automatic real pair_slope(input real u);
    return DRIVE_D1 + u * u * (3 * DRIVE_D3 + u * u * (5 * DRIVE_D5 + u * u * 7 * DRIVE_D7));
  endfunction

  function automatic real degeneration(input real drive);
    return drive * (DEGENERATION_Q1 + drive * drive * (DEGENERATION_Q3 + drive * drive * DEGENERATION_Q5));
  endfunction

  function automatic real degeneration_slope(input real drive);
    return DEGENERATION_Q1 + drive * drive * (3 * DEGENERATION_Q3 + drive * drive * 5 * DEGENERATION_Q5);
  endfunction

  // SAMPLER
  function automatic real cubic(input real v, input real c0, input real c1, input real c2, input real c3);
    real x;
    x = v - HOLD_CENTRE;
    return c0 + x * (c1 + x * (c2 + x * c3));
  endfunction

  function automatic real leak(input real hold, input real own, input real opposite);
    return LEAK_I0 + LEAK_I1 * (hold - HOLD_CENTRE) + LEAK_G * (own - hold) + LEAK_G * (opposite - hold);
  endfunction

  function automatic real settle(input real tau);
    return 1.0 - $exp(-STEP / tau);
  endfunction

  // SECOND-ORDER SECTION
  // g (1 + n1 s + n2 s^2) / (1 + d1 s + d2 s^2) by the bilinear transform, in transposed direct
  // form with the states first and second; with n2 = d2 = 0 it is one pole and one zero, and
  // second stays at zero. A pole faster than half a step would ring at the step rate, so the
  // model stops on one.
  task automatic section(input real x, input real g, input real n1, input real n2, input real d1, input real d2,
                         inout real first, inout real second, output real y);
    real k, a0, a1, a2;
    logic first_order, stable;
    k = 2.0 / STEP;
    first_order = d2 == 0.0 && n2 == 0.0;
    if (first_order) begin
      a0 = 1.0 + k * d1;
      a1 = (1.0 - k * d1) / a0;
      stable = d1 > 0.0 && a1 < 0.0;
    end else begin
      a0 = 1.0 + k * (d1 + k * d2);
      a1 = 2.0 * (1.0 - k * k * d2) / a0;
      a2 = (1.0 - k * (d1 - k * d2)) / a0;
      stable = d1 > 0.0 && d2 > 0.0 && a1 < 0.0 && a2 > 0.0;
    end
    if (!stable)
      $fatal(1, "track_hold: 1 + %g s + %g s^2 has a pole that is unstable or faster than half a step", d1, d2);
    if (first_order) begin
      y = g * (1.0 + k * n1) / a0 * x + first;
      first = g * (1.0 - k * n1) / a0 * x - a1 * y;
    end else begin
      y = g * (1.0 + k * (n1 + k * n2)) / a0 * x + first;
      first = g * 2.0 * (1.0 - k * k * n2) / a0 * x - a1 * y + second;
      second = g * (1.0 - k * (n1 - k * n2)) / a0 * x - a2 * y;
    end
  endtask

  initial begin
    gate = 0.0;
    gate_lag = 0.0;
    source = 0.0;
    load_first = 0.0;
    load_second = 0.0;
    bufp = COMMON_C0;
    bufn = COMMON_C0;
    holdp = COMMON_C0;
    holdn = COMMON_C0;
    linearp = COMMON_C0;
    linearn = COMMON_C0;
    excessp = 0.0;
    excessn = 0.0;
    sagp_first = 0.0;
    sagp_second = 0.0;
    sagn_first = 0.0;
    sagn_second = 0.0;
    outp_lag = 0.0;
    outn_lag = 0.0;
    outp = cubic(COMMON_C0, OUTPUT_O0, OUTPUT_O1, OUTPUT_O2, OUTPUT_O3);
    outn = outp;
    phi_last = 1'b1;
  end

  always #1 begin
    real gate_next, u, rate, decay, hold_static, linear_next, hold_next;

    // INPUT NETWORK
    // pole and zero, as a direct part and a lagged part like the load below
    gate_lag = gate_lag + ((1.0 - INPUT_ZERO / INPUT_TAU) * INPUT_GAIN * vin - gate_lag) * settle(INPUT_TAU);
    gate_next = INPUT_ZERO / INPUT_TAU * INPUT_GAIN * vin + gate_lag;

    // DEGENERATED PAIR
    // (TAU_Z + TAU_G) ds/dt = q(d(u)) - s + TAU_G dg/dt with u = g - s, one exponential Euler step.
    // A pair whose sources are joined has TAU_Z = TAU_G = 0 and no source node.
    u = gate - source;
    drive = pair(u);
    if (TAU_Z + TAU_G > 0.0) begin
      rate = (degeneration(drive) - source + TAU_G * (gate_next - gate) / STEP) / (TAU_Z + TAU_G);
      decay = (1.0 + degeneration_slope(drive) * pair_slope(u)) / (TAU_Z + TAU_G);
      source = source + rate * (1.0 - $exp(-decay * STEP)) / decay;
    end
    gate = gate_next;

    // LOAD
    section(drive, 1.0, LOAD_NUM1, LOAD_NUM2, LOAD_DEN1, LOAD_DEN2, load_first, load_second, load);
    common = COMMON_C0 + gate * gate * (COMMON_C2 + gate * gate * COMMON_C4);

    // BUFFER OUTPUT
    // The load was fitted with the sampler always in track, which the model takes as its linear
    // part (SWITCH_G0, TRACK_C0). Whatever current the sampler draws beyond that, its nonlinear
    // part in track, the kickback at each track start and nothing at all in hold, sags the output
    // through the buffer's own impedance. The current is the last step's.
    section(excessp, BUFFER_R, BUFFER_NUM1, BUFFER_NUM2, BUFFER_DEN1, BUFFER_DEN2, sagp_first, sagp_second, sagp);
    section(excessn, BUFFER_R, BUFFER_NUM1, BUFFER_NUM2, BUFFER_DEN1, BUFFER_DEN2, sagn_first, sagn_second, sagn);
    bufp_last = bufp;
    bufn_last = bufn;
    bufp = common + load / 2 - sagp;
    bufn = common - load / 2 - sagn;

    // linear sampler, driven by the fitted output
    linear_next = linearp + (common + load / 2 - linearp) * settle(TRACK_C0 / SWITCH_G0);
    excessp = -TRACK_C0 * (linear_next - linearp) / STEP;
    linearp = linear_next;
    linear_next = linearn + (common - load / 2 - linearn) * settle(TRACK_C0 / SWITCH_G0);
    excessn = -TRACK_C0 * (linear_next - linearn) / STEP;
    linearn = linear_next;

    // SAMPLER
    // C(v) dv/dt = G(m) (buf - v) in track, with the switch's conductance taken at the channel's
    // mid-point m = (buf + v) / 2, as for a triode channel whose ends differ. In hold the couplings
    // and leakage move the node.
    if (phi) begin
      hold_next = holdp + (bufp - holdp) * (1.0 - $exp(-STEP * cubic((bufp + holdp) / 2, SWITCH_G0, SWITCH_G1, SWITCH_G2, SWITCH_G3)
                                                       / cubic(holdp, TRACK_C0, TRACK_C1, TRACK_C2, TRACK_C3)));
      excessp = excessp + cubic(holdp, TRACK_C0, TRACK_C1, TRACK_C2, TRACK_C3) * (hold_next - holdp) / STEP;
      holdp = hold_next;
      hold_next = holdn + (bufn - holdn) * (1.0 - $exp(-STEP * cubic((bufn + holdn) / 2, SWITCH_G0, SWITCH_G1, SWITCH_G2, SWITCH_G3)
                                                       / cubic(holdn, TRACK_C0, TRACK_C1, TRACK_C2, TRACK_C3)));
      excessn = excessn + cubic(holdn, TRACK_C0, TRACK_C1, TRACK_C2, TRACK_C3) * (hold_next - holdn) / STEP;
      holdn = hold_next;
    end else begin
      if (phi_last) begin
        holdp = holdp + cubic(holdp, HOLDP_PEDESTAL0, HOLDP_PEDESTAL1, HOLDP_PEDESTAL2, HOLDP_PEDESTAL3);
        holdn = holdn + cubic(holdn, HOLDN_PEDESTAL0, HOLDN_PEDESTAL1, HOLDN_PEDESTAL2, HOLDN_PEDESTAL3);
      end
      holdp = holdp + (NEAR_C * (bufp - bufp_last) + FAR_C * (bufn - bufn_last) + leak(holdp, bufp, bufn) * STEP)
                      / cubic(holdp, HOLD_C0, HOLD_C1, HOLD_C2, HOLD_C3);
      holdn = holdn + (NEAR_C * (bufn - bufn_last) + FAR_C * (bufp - bufp_last) + leak(holdn, bufn, bufp) * STEP)
                      / cubic(holdn, HOLD_C0, HOLD_C1, HOLD_C2, HOLD_C3);
    end
    phi_last = phi;

    // OUTPUT BUFFER
    hold_static = cubic(holdp, OUTPUT_O0, OUTPUT_O1, OUTPUT_O2, OUTPUT_O3);
    outp_lag = outp_lag + ((1.0 - OUTPUT_ZERO / OUTPUT_TAU) * hold_static - outp_lag) * settle(OUTPUT_TAU);
    outp = OUTPUT_ZERO / OUTPUT_TAU * hold_static + outp_lag;
    hold_static = cubic(holdn, OUTPUT_O0, OUTPUT_O1, OUTPUT_O2, OUTPUT_O3);
    outn_lag = outn_lag + ((1.0 - OUTPUT_ZERO / OUTPUT_TAU) * hold_static - outn_lag) * settle(OUTPUT_TAU);
    outn = OUTPUT_ZERO / OUTPUT_TAU * hold_static + outn_lag;
  end

endmodule
