// =============================================================================
// orgbal_balun.va  linear network of the CG+CS balun
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module orgbal_balun(rfin, outp, outn, vss);

  inout rfin, outp, outn, vss;
  electrical rfin, outp, outn, vss;
  electrical delay_p, delay_n;

  // ---------------------------------------------------------------------------
  // Input admittance at the pin
  // ---------------------------------------------------------------------------

  parameter real gin   = 20m  from (0:inf);
  parameter real cin   = 0    from [0:inf);

  // ---------------------------------------------------------------------------
  // Branch transadmittances, both referred to the pin voltage
  // ---------------------------------------------------------------------------

  // CG branch: the pin current through M1 to OUTP
  parameter real gm1   = 20m  from (0:inf);
  parameter real tau1  = 0    from [0:inf);

  // CS branch: coupling divider k to M2's gate, then gm2
  parameter real k     = 0.9  from (0:1];
  parameter real gm2   = 78m  from (0:inf);
  parameter real tau2  = 0    from [0:inf);

  // ---------------------------------------------------------------------------
  // Output admittances (R1 or R2 with ro, Cbal and the self-test taps)
  // ---------------------------------------------------------------------------

  parameter real goutp = 6m   from (0:inf);
  parameter real coutp = 0    from (-inf:inf);
  parameter real goutn = 18m  from (0:inf);
  parameter real coutn = 0    from (-inf:inf);

  // Output levels, so that the mixer gates are biased as in the application
  parameter real voutp = 1.2;
  parameter real voutn = 1.2;

  analog begin

    // Pin
    I(rfin, vss) <+ gin * V(rfin, vss) + cin * ddt(V(rfin, vss));

    // Branch delays as single poles on unit-conductance nodes
    I(delay_p) <+ V(delay_p) - V(rfin, vss) + tau1 * ddt(V(delay_p));
    I(delay_n) <+ V(delay_n) - V(rfin, vss) + tau2 * ddt(V(delay_n));

    // CG: OUTP in phase with the pin, gain gm1/goutp
    I(outp, vss) <+ -gm1 * V(delay_p)
                    + goutp * (V(outp, vss) - voutp) + coutp * ddt(V(outp, vss));

    // CS: OUTN inverted, gain k*gm2/goutn
    I(outn, vss) <+ k * gm2 * V(delay_n)
                    + goutn * (V(outn, vss) - voutn) + coutn * ddt(V(outn, vss));

  end

endmodule
