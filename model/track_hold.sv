// Real-number model of one dobber-track channel, from the pins to the outputs, stepped every picosecond.
`timescale 1ps / 1fs

module track_hold #(
  // defaults are the model bench's fit at typ_1p20V_27C; the bench overrides every one at its corner

  // INPUT NETWORK
  parameter real INPUT_GAIN = 0.9972,        // pins over half the open-circuit source
  parameter real INPUT_TAU = 6.59e-12,       // termination against the pair's gates
  parameter real INPUT_ZERO = -2.095e-12,

  // INPUT PAIR AND TAILS
  // a side, in amperes against offsets from the quiet point: x is the pair's source-gate voltage,
  // z its source-drain voltage and y its source node
  parameter real LOAD_R = 26.84,             // each load resistor
  parameter real PAIR_I00 = 0.00913,         // pair current, PAIR_Iij x^i z^j summed
  parameter real PAIR_I10 = 0.05252,
  parameter real PAIR_I20 = 0.07502,
  parameter real PAIR_I30 = -0.03521,
  parameter real PAIR_I40 = 0.2509,
  parameter real PAIR_I50 = 2.574,
  parameter real PAIR_I60 = -366.7,
  parameter real PAIR_I01 = 0.003874,
  parameter real PAIR_I11 = 0.0177,
  parameter real PAIR_I21 = 0.03221,
  parameter real PAIR_I31 = 0.6894,
  parameter real PAIR_I41 = 6.375,
  parameter real PAIR_I51 = -1000.0,
  parameter real PAIR_I02 = -0.001504,
  parameter real PAIR_I12 = -0.01524,
  parameter real PAIR_I22 = 0.3959,
  parameter real PAIR_I32 = 5.521,
  parameter real PAIR_I42 = -1141.0,
  parameter real PAIR_I03 = 0.002591,
  parameter real PAIR_I13 = 0.193,
  parameter real PAIR_I23 = 2.559,
  parameter real PAIR_I33 = -696.4,
  parameter real PAIR_I04 = 0.01744,
  parameter real PAIR_I14 = 0.421,
  parameter real PAIR_I24 = -240.8,
  parameter real PAIR_I05 = 0.04988,
  parameter real PAIR_I15 = -44.84,
  parameter real PAIR_I06 = -3.61,
  parameter real TAIL_I0 = 0.009131,         // tail current against y
  parameter real TAIL_I1 = -0.005493,
  parameter real TAIL_I2 = -0.01475,
  parameter real TAIL_I3 = -0.06402,
  parameter real TAIL_I4 = -0.2144,
  parameter real TAIL_GATE = 0.06614,        // tail current lost per volt on VBPI, the tails' shared gate
  parameter real TAIL_C0 = 3.859e-13,        // tail gate-drain capacitance against y - v
  parameter real TAIL_C1 = 4.456e-13,
  parameter real TAIL_C2 = 2.553e-12,
  parameter real TAIL_C3 = 9.905e-12,
  parameter real DEGENERATION_R = 48.55,     // between the source nodes; zero where they are joined
  parameter real SOURCE_C = 4.299e-13,       // each source node to the supplies
  parameter real BYPASS_C = 6.168e-13,       // between the source nodes
  parameter real GATE_C = 1.898e-13,         // each half's gate to its source node
  parameter real DRAIN_C = 1.443e-13,        // each source node to its own half's drain
  parameter real BIAS_C = 3.215e-12,         // VBPI to the supplies
  parameter real BIAS_G = 0.001575,          // the bias diode's conductance at VBPI

  // LOAD
  // pair drive, LOAD_R (I_n - I_p), to output, (1 + s NUM1 + s^2 NUM2) / (1 + s DEN1 + s^2 DEN2);
  // the negative NUM2 is the right-half-plane zero through the gate-drain capacitance
  parameter real LOAD_NUM1 = 3.317e-11,
  parameter real LOAD_NUM2 = -8.193e-23,
  parameter real LOAD_DEN1 = 5.963e-11,
  parameter real LOAD_DEN2 = 7.3e-22,
  parameter real COMMON_C0 = 0.2451,         // buffer output common mode against differential pins
  parameter real COMMON_C2 = -0.01641,
  parameter real COMMON_C4 = 0.0003954,

  // BUFFER OUTPUT
  // one side's output impedance with the sampler in hold, R (1 + s NUM1 + s^2 NUM2) / (1 + s DEN1 + s^2 DEN2)
  parameter real BUFFER_R = 25.64,
  parameter real BUFFER_NUM1 = 2.906e-11,
  parameter real BUFFER_NUM2 = 6.419e-23,
  parameter real BUFFER_DEN1 = 3.916e-11,
  parameter real BUFFER_DEN2 = 3.936e-22,

  // SAMPLER
  // polynomials in the hold node's offset from HOLD_CENTRE; the track ones are taken with PHI at
  // its level at the end of the track phase, where the clock driver lifts it above the supply
  parameter real HOLD_CENTRE = 0.2451,
  parameter real SWITCH_G0 = 0.05059,        // switch conductance in track
  parameter real SWITCH_G1 = -0.1018,
  parameter real SWITCH_G2 = -0.04331,
  parameter real SWITCH_G3 = 0.044,
  parameter real TRACK_C0 = 2.803e-13,       // hold node capacitance in track, buffer side held
  parameter real TRACK_C1 = -1.19e-14,
  parameter real TRACK_C2 = 2.761e-14,
  parameter real TRACK_C3 = 7.692e-15,
  parameter real HOLD_C0 = 2.849e-13,        // and in hold
  parameter real HOLD_C1 = -1.399e-14,
  parameter real HOLD_C2 = 2.383e-14,
  parameter real HOLD_C3 = 1.88e-16,
  parameter real HOLDP_PEDESTAL0 = 0.009183, // held less tracked level
  parameter real HOLDP_PEDESTAL1 = -0.002089,
  parameter real HOLDP_PEDESTAL2 = 0.01717,
  parameter real HOLDP_PEDESTAL3 = 0.03618,
  parameter real HOLDN_PEDESTAL0 = 0.009143,
  parameter real HOLDN_PEDESTAL1 = -0.001858,
  parameter real HOLDN_PEDESTAL2 = 0.01719,
  parameter real HOLDN_PEDESTAL3 = 0.04806,
  parameter real NEAR_C = 6.173e-15,         // hold node to its own buffer output, in hold
  parameter real FAR_C = 6.137e-15,          // and to the opposite one, through the dummy
  parameter real LEAK_I0 = 3.073e-10,        // current into the hold node with all ends level
  parameter real LEAK_I1 = -1.458e-9,
  parameter real LEAK_G = 6.684e-11,         // off conductance of the switch, and of the dummy

  // OUTPUT BUFFER
  parameter real OUTPUT_O0 = 0.8969,         // follower output against hold node offset
  parameter real OUTPUT_O1 = 0.6589,
  parameter real OUTPUT_O2 = -0.1086,
  parameter real OUTPUT_O3 = -0.1156,
  parameter real OUTPUT_TAU = 9.329e-12,
  parameter real OUTPUT_ZERO = 4.538e-12
) (
  input real vin,                            // differential input at the pins, V
  input logic phi,                           // high to track
  output real outp,
  output real outn
);

  localparam real STEP = 1e-12;

  real gate, gate_lag, sourcep, sourcen, bias, drive, load, load_first, load_second, common;
  real bufp, bufn, bufp_last, bufn_last;
  real holdp, holdn, outp_lag, outn_lag;
  real linearp, linearn;                      // hold nodes of the linear sampler that the load fit saw
  real excessp, excessn;                      // sampler current beyond that sampler's, last step
  real sagp, sagn, sagp_first, sagp_second, sagn_first, sagn_second;
  logic phi_last;

  // PAIR AND TAILS
  function automatic real pair(input real x, input real z);
    return PAIR_I00 + x * (PAIR_I10 + x * (PAIR_I20 + x * (PAIR_I30 + x * (PAIR_I40 + x * (PAIR_I50 + x * PAIR_I60)))))
           + z * (PAIR_I01 + x * (PAIR_I11 + x * (PAIR_I21 + x * (PAIR_I31 + x * (PAIR_I41 + x * PAIR_I51))))
           + z * (PAIR_I02 + x * (PAIR_I12 + x * (PAIR_I22 + x * (PAIR_I32 + x * PAIR_I42)))
           + z * (PAIR_I03 + x * (PAIR_I13 + x * (PAIR_I23 + x * PAIR_I33))
           + z * (PAIR_I04 + x * (PAIR_I14 + x * PAIR_I24)
           + z * (PAIR_I05 + x * PAIR_I15
           + z * PAIR_I06)))));
  endfunction

  function automatic real tail(input real y);
    return TAIL_I0 + y * (TAIL_I1 + y * (TAIL_I2 + y * (TAIL_I3 + y * TAIL_I4)));
  endfunction

  function automatic real tail_c(input real u);
    return TAIL_C0 + u * (TAIL_C1 + u * (TAIL_C2 + u * TAIL_C3));
  endfunction

  // SOURCE NODES
  // Each side's source node y, with g its gate, b its half's drain (the opposite buffer output),
  // y~ the other side's node and v the tails' shared gate:
  //   SOURCE_C y' + BYPASS_C (y - y~)' + GATE_C (y - g)' + DRAIN_C (y - b)' + tail_c(y - v) (y - v)'
  //     = tail(y) - TAIL_GATE v - pair(y - g, y - b) - (y - y~) / DEGENERATION_R
  //   BIAS_C v' + sum over both sides of tail_c(y - v) (v - y)' = -BIAS_G v
  // The task solves these for the three slopes, given the drains and the gates' and drains'
  // slopes. With the sources joined both sides share one node.
  task automatic source_slopes(input real yp, input real yn, input real v, input real g, input real gate_slope,
                               input real bp, input real bn, input real bufp_slope, input real bufn_slope,
                               output real slopep, output real slopen, output real slopev);
    real currentp, currentn, tailp, tailn, line, own, ownp, ownn, across, det;
    currentp = tail(yp) - TAIL_GATE * v - pair(yp - g / 2, yp - bn) + GATE_C * gate_slope / 2 + DRAIN_C * bufn_slope;
    currentn = tail(yn) - TAIL_GATE * v - pair(yn + g / 2, yn - bp) - GATE_C * gate_slope / 2 + DRAIN_C * bufp_slope;
    if (DEGENERATION_R > 0.0) begin
      currentp = currentp - (yp - yn) / DEGENERATION_R;
      currentn = currentn - (yn - yp) / DEGENERATION_R;
    end

    // v' = (tailp yp' + tailn yn' - BIAS_G v) / line, put into each side
    tailp = tail_c(yp - v);
    tailn = tail_c(yn - v);
    line = BIAS_C + tailp + tailn;
    own = SOURCE_C + BYPASS_C + GATE_C + DRAIN_C;
    ownp = own + tailp - tailp * tailp / line;
    ownn = own + tailn - tailn * tailn / line;
    across = -BYPASS_C - tailp * tailn / line;
    currentp = currentp - tailp * BIAS_G * v / line;
    currentn = currentn - tailn * BIAS_G * v / line;
    if (DEGENERATION_R > 0.0) begin
      det = ownp * ownn - across * across;
      slopep = (currentp * ownn - across * currentn) / det;
      slopen = (ownp * currentn - across * currentp) / det;
    end else begin
      slopep = (currentp + currentn) / (ownp + 2.0 * across + ownn);
      slopen = slopep;
    end
    slopev = (tailp * slopep + tailn * slopen - BIAS_G * v) / line;
  endtask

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
    // The source nodes take explicit steps, which hold only while their fastest time constant is
    // well above a step.
    if (!(SOURCE_C > 0.0 && GATE_C >= 0.0 && DRAIN_C >= 0.0 && BYPASS_C >= 0.0 && BIAS_C > 0.0 && DEGENERATION_R >= 0.0)
        || STEP * (PAIR_I10 + PAIR_I01 - TAIL_I1 + TAIL_GATE + (DEGENERATION_R > 0.0 ? 2.0 / DEGENERATION_R : 0.0))
           > 0.5 * (SOURCE_C + GATE_C + DRAIN_C))
      $fatal(1, "track_hold: the source nodes' capacitances or conductances can't be stepped at %g s", STEP);

    gate = 0.0;
    gate_lag = 0.0;
    sourcep = 0.0;
    sourcen = 0.0;
    bias = 0.0;
    load_first = 0.0;
    load_second = 0.0;
    bufp = COMMON_C0;
    bufn = COMMON_C0;
    bufp_last = COMMON_C0;
    bufn_last = COMMON_C0;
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
    real gate_next, gate_slope, drainp, drainn, slopep, slopen, slopev, endp, endn, endv, hold_static, linear_next,
         hold_next;

    // INPUT NETWORK
    // pole and zero, as a direct part and a lagged part like the load below
    gate_lag = gate_lag + ((1.0 - INPUT_ZERO / INPUT_TAU) * INPUT_GAIN * vin - gate_lag) * settle(INPUT_TAU);
    gate_next = INPUT_ZERO / INPUT_TAU * INPUT_GAIN * vin + gate_lag;

    // INPUT PAIR
    // One explicit trapezoidal step, with the gate's slope over this step. The drains, the buffer
    // outputs, are the last step's, and so is their slope.
    drainp = bufp - COMMON_C0;
    drainn = bufn - COMMON_C0;
    drive = LOAD_R * (pair(sourcen + gate / 2, sourcen - drainp) - pair(sourcep - gate / 2, sourcep - drainn));
    gate_slope = (gate_next - gate) / STEP;
    source_slopes(sourcep, sourcen, bias, gate, gate_slope, drainp, drainn, (bufp - bufp_last) / STEP,
                  (bufn - bufn_last) / STEP, slopep, slopen, slopev);
    source_slopes(sourcep + STEP * slopep, sourcen + STEP * slopen, bias + STEP * slopev, gate_next, gate_slope,
                  drainp, drainn, (bufp - bufp_last) / STEP, (bufn - bufn_last) / STEP, endp, endn, endv);
    sourcep = sourcep + STEP * (slopep + endp) / 2;
    sourcen = sourcen + STEP * (slopen + endn) / 2;
    bias = bias + STEP * (slopev + endv) / 2;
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
