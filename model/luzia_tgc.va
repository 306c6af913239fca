`include "constants.vams"
`include "disciplines.vams"

module luzia_tgc(start, speed, itrim, vg1, vg2, vg3, vd, zt, vss);
inout start, speed, itrim, vg1, vg2, vg3, vd, zt, vss;
electrical start, speed, itrim, vg1, vg2, vg3, vd, zt, vss;

// SUPPLY AND PINS
parameter real vdd = 1.2;             // V, supply
parameter real rtrim = 1e6;           // Ohm, ITRIM pin's sense, 1 V per uA
parameter real itrim_ref = 1e-6;      // A, ITRIM at which the sink currents are given
parameter real wstep = 2e-3;          // V, width of the smooth steps on the gates
parameter real gpre = 1e-6;           // S, precharge while START is low

// RAMP 1
parameter real vs1 = 0.855;           // V, precharge level (START low)
parameter real vr1 = 0.016;           // V, drop at the release (START's switches)
parameter real c1 = 7.5e-12;          // F, gate node to fixed nodes
parameter real i1 = 87e-9;            // A, sink at itrim_ref, SPEED low
parameter real m1 = 1.0;              // sink's added share with SPEED high
parameter real vk1 = 0.50;            // V, comparator knee
parameter real vp1 = 0.26;            // V, gate after the kick
parameter real tk1 = 0.5e-6;          // s, kick at itrim_ref

// RAMP 2
parameter real vs2 = 0.855;
parameter real vr2 = 0.008;
parameter real c2 = 6.9e-12;
parameter real i2 = 43.6e-9;
parameter real m2 = 1.0;
parameter real vk2 = 0.47;
parameter real vp2 = 0.215;
parameter real tk2 = 0.5e-6;

// RAMP 3
parameter real vs3 = 0.855;
parameter real vr3 = 0.008;
parameter real c3 = 7.7e-12;
parameter real i3 = 28.6e-9;
parameter real m3 = 1.0;
parameter real vk3 = 0.54;
parameter real vp3 = 0.213;
parameter real tk3 = 11e-6;

// VD RAMP (the VGAs' control)
parameter real vsd = 0.565;           // V, precharge level
parameter real vrd = 0.005;           // V, drop at the release
parameter real cd = 1.5e-12;          // F
parameter real id = 3.5e-9;           // A, sink at itrim_ref, SPEED low
parameter real md = 1.0;
parameter real vfd = 0.21;            // V, clamp

// BRANCH LAW
parameter real g01 = 1e-5;            // S, branch 1 scale
parameter real vt1 = 0.55;            // V, branch 1 threshold with its source at VCM
parameter real n1 = 1.3;              // branch 1 slope factor
parameter real th1 = 0.5;             // 1/V, branch 1 mobility reduction
parameter real g02 = 1e-5;
parameter real vt2 = 0.55;
parameter real n2 = 1.3;
parameter real th2 = 0.5;
parameter real g03 = 1e-5;
parameter real vt3 = 0.55;
parameter real n3 = 1.3;
parameter real th3 = 0.5;
parameter real gend = 20e-6;          // S, R_END with every branch off

// LOOP AT 3 MHZ
// 1/Zt = -(u G + w) for a network of conductance G; u and w are taken at eight levels of VD,
// vl0 (lowest) to vl7, and run linearly between them
parameter real vl0 = 0.30;           // V
parameter real vl1 = 0.34;
parameter real vl2 = 0.38;
parameter real vl3 = 0.42;
parameter real vl4 = 0.46;
parameter real vl5 = 0.50;
parameter real vl6 = 0.54;
parameter real vl7 = 0.58;
parameter real ur0 = -1.0;               // 1
parameter real ur1 = -1.0;
parameter real ur2 = -1.0;
parameter real ur3 = -1.0;
parameter real ur4 = -1.0;
parameter real ur5 = -1.0;
parameter real ur6 = -1.0;
parameter real ur7 = -1.0;
parameter real ui0 = 0.0;                // 1
parameter real ui1 = 0.0;
parameter real ui2 = 0.0;
parameter real ui3 = 0.0;
parameter real ui4 = 0.0;
parameter real ui5 = 0.0;
parameter real ui6 = 0.0;
parameter real ui7 = 0.0;
parameter real wr0 = 0.0;                // S
parameter real wr1 = 0.0;
parameter real wr2 = 0.0;
parameter real wr3 = 0.0;
parameter real wr4 = 0.0;
parameter real wr5 = 0.0;
parameter real wr6 = 0.0;
parameter real wr7 = 0.0;
parameter real wi0 = 0.0;                // S
parameter real wi1 = 0.0;
parameter real wi2 = 0.0;
parameter real wi3 = 0.0;
parameter real wi4 = 0.0;
parameter real wi5 = 0.0;
parameter real wi6 = 0.0;
parameter real wi7 = 0.0;

real srel, sspd, itr, g1, g2, g3, g, vdv, ur, ui, wr, wi;

analog function real step;
  input z;
  real z;
  step = 0.5*(1 + tanh(z));
endfunction

// linear between eight levels, held past either end
analog function real pwl8;
  input x, x0, x1, x2, x3, x4, x5, x6, x7, y0, y1, y2, y3, y4, y5, y6, y7;
  real x, x0, x1, x2, x3, x4, x5, x6, x7, y0, y1, y2, y3, y4, y5, y6, y7;
  begin
    if (x <= x0) pwl8 = y0;
    else if (x <= x1) pwl8 = y0 + (y1 - y0)*(x - x0)/(x1 - x0);
    else if (x <= x2) pwl8 = y1 + (y2 - y1)*(x - x1)/(x2 - x1);
    else if (x <= x3) pwl8 = y2 + (y3 - y2)*(x - x2)/(x3 - x2);
    else if (x <= x4) pwl8 = y3 + (y4 - y3)*(x - x3)/(x4 - x3);
    else if (x <= x5) pwl8 = y4 + (y5 - y4)*(x - x4)/(x5 - x4);
    else if (x <= x6) pwl8 = y5 + (y6 - y5)*(x - x5)/(x6 - x5);
    else if (x <= x7) pwl8 = y6 + (y7 - y6)*(x - x6)/(x7 - x6);
    else pwl8 = y7;
  end
endfunction

// EKV conductance of a triode branch at zero VDS, weak to strong inversion
analog function real ekv;
  input vg, g0, vt, n, th, ut;
  real vg, g0, vt, n, th, ut, x, l;
  begin
    x = (vg - vt)/(n*ut);
    l = (x > 80) ? x/2 : ln(1 + exp(x/2));
    ekv = g0*l*(1 - exp(-l))/(1 + th*2*n*ut*l);
  end
endfunction

// sink, then the kick from the knee to the post-kick level
analog function real ramp;
  input v, i0, c, vk, vp, tk, w;
  real v, i0, c, vk, vp, tk, w, sk;
  begin
    sk = 0.5*(1 + tanh((vk - v)/w));
    ramp = i0*(1 - sk) + c*(vk - vp)/tk*sk*0.5*(1 + tanh((v - vp)/w));
  end
endfunction

analog begin
  // PINS
  I(itrim, vss) <+ V(itrim, vss)/rtrim;
  srel = step((V(start, vss) - vdd/2)/0.05);
  sspd = step((V(speed, vss) - vdd/2)/0.05);
  itr = V(itrim, vss)/(rtrim*itrim_ref);

  // RAMPS: a current into a capacitance, released by START
  I(vg1, vss) <+ ddt(c1*V(vg1, vss)) + gpre*(V(vg1, vss) - vs1)*(1 - srel)
                 + srel*itr*(1 + m1*sspd)*ramp(V(vg1, vss), i1, c1, vk1, vp1, tk1, wstep)
                 + c1*vr1/vdd*ddt(V(start, vss));
  I(vg2, vss) <+ ddt(c2*V(vg2, vss)) + gpre*(V(vg2, vss) - vs2)*(1 - srel)
                 + srel*itr*(1 + m2*sspd)*ramp(V(vg2, vss), i2, c2, vk2, vp2, tk2, wstep)
                 + c2*vr2/vdd*ddt(V(start, vss));
  I(vg3, vss) <+ ddt(c3*V(vg3, vss)) + gpre*(V(vg3, vss) - vs3)*(1 - srel)
                 + srel*itr*(1 + m3*sspd)*ramp(V(vg3, vss), i3, c3, vk3, vp3, tk3, wstep)
                 + c3*vr3/vdd*ddt(V(start, vss));

  I(vd, vss) <+ ddt(cd*V(vd, vss)) + gpre*(V(vd, vss) - vsd)*(1 - srel)
                + srel*itr*(1 + md*sspd)*id*step((V(vd, vss) - vfd)/wstep)
                + cd*vrd/vdd*ddt(V(start, vss));

  // NETWORK AND LOOP
  g1 = ekv(V(vg1, vss), g01, vt1, n1, th1, $vt);
  g2 = ekv(V(vg2, vss), g02, vt2, n2, th2, $vt);
  g3 = ekv(V(vg3, vss), g03, vt3, n3, th3, $vt);
  g = gend + g1 + g2 + g3;
  vdv = V(vd, vss);
  ur = pwl8(vdv, vl0, vl1, vl2, vl3, vl4, vl5, vl6, vl7, ur0, ur1, ur2, ur3, ur4, ur5, ur6, ur7);
  ui = pwl8(vdv, vl0, vl1, vl2, vl3, vl4, vl5, vl6, vl7, ui0, ui1, ui2, ui3, ui4, ui5, ui6, ui7);
  wr = pwl8(vdv, vl0, vl1, vl2, vl3, vl4, vl5, vl6, vl7, wr0, wr1, wr2, wr3, wr4, wr5, wr6, wr7);
  wi = pwl8(vdv, vl0, vl1, vl2, vl3, vl4, vl5, vl6, vl7, wi0, wi1, wi2, wi3, wi4, wi5, wi6, wi7);
  V(zt, vss) <+ 1e-3/sqrt(pow(ur*g + wr, 2) + pow(ui*g + wi, 2));
end

endmodule
