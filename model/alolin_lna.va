// alolin LNA model

`include "disciplines.vams"

module alolin_lna(rfin, rfout, gnd);
  inout rfin, rfout, gnd;
  electrical rfin, rfout, gnd;
  electrical gate_coil, g_ext, g, ga, s, sa, source_coil, x, d, drain_coil;

  // coils: inductance and series loss at 2.44 GHz (coil admittance run)
  parameter real lgate = 8n from (0:inf);
  parameter real rgate = 15.3 from [0:inf);
  parameter real lsource = 0.8n from (0:inf);
  parameter real rsource = 1.53 from [0:inf);
  parameter real ldrain = 3n from (0:inf);
  parameter real rdrain = 5.75 from [0:inf);

  // network: DC block, gate bias resistor, coupling to M3, auxiliary bias resistor, tank (network admittance run)
  parameter real cdc = 3.64p from (0:inf);
  parameter real rb = 21k from (0:inf);
  parameter real cc = 4.64p from (0:inf);
  parameter real rba = 40k from (0:inf);
  parameter real rsh = 688 from (0:inf);

  // device capacitances between nodes (core and buffer admittance runs)
  parameter real cgs1 = 61f from [0:inf);
  parameter real cgd1 = 24f from [0:inf);
  parameter real cgs3 = 226f from [0:inf);
  parameter real cgd3 = 83f from [0:inf);
  parameter real cxd = 0 from [0:inf);
  parameter real cgs_sf = 91f from [0:inf);

  // gate capacitance slopes against the device's own gate-source voltage (core admittance runs at gate offsets)
  parameter real cgs1_v = 0;
  parameter real cgd1_v = 0;
  parameter real cg_v = 0;
  parameter real cgs3_v = 0;
  parameter real cgd3_v = 0;
  parameter real cga_v = 0;

  // capacitance from each node to ground, wiring, tank capacitor and junctions included (core, network and buffer admittance runs)
  parameter real c_ext = 10f from [0:inf);
  parameter real c_g = 27f from [0:inf);
  parameter real c_ga = 98f from [0:inf);
  parameter real c_s = 90f from [0:inf);
  parameter real c_sa = 0 from [0:inf);
  parameter real c_x = 380f from [0:inf);
  parameter real c_d = 1.1p from [0:inf);
  parameter real c_out = 53f from [0:inf);

  // transcapacitance: drain current lagging the gate beyond Cgd (core admittance run)
  parameter real cm1 = 0 from [0:inf);
  parameter real cm3 = 0 from [0:inf);

  // auxiliary source degeneration (core admittance run)
  parameter real raux = 2.42 from (0:inf);

  // M1 and M3: drain current terms of the gate-source voltage, fitted over the model's own two-tone swing (DC sweeps of vbm and vba)
  parameter real m1_g1 = 14.8m;
  parameter real m1_g2 = 36m;
  parameter real m1_g3 = -29m;
  parameter real m3_g1 = 2.5m;
  parameter real m3_g2 = 26m;
  parameter real m3_g3 = 146m;

  // M1 and M3: drain-source voltage terms, DIBL and output conductance (core DC sweep of x)
  parameter real m1_d = 0;
  parameter real m1_gd = 0;
  parameter real m1_dd = 0;
  parameter real m1_ggd = 0;
  parameter real m1_gdd = 0;
  parameter real m1_ddd = 0;
  parameter real m3_d = 0;
  parameter real m3_gd = 0;
  parameter real m3_dd = 0;
  parameter real m3_ggd = 0;
  parameter real m3_gdd = 0;
  parameter real m3_ddd = 0;

  // M2: drain current terms of its gate-source voltage u = -v(x) and of v(d) (cascode DC sweep)
  parameter real m2_u = 28m;
  parameter real m2_v = 0;
  parameter real m2_uu = 0;
  parameter real m2_uv = 0;
  parameter real m2_vv = 0;
  parameter real m2_uuu = 0;
  parameter real m2_uuv = 0;
  parameter real m2_uvv = 0;
  parameter real m2_vvv = 0;

  // follower: current into rfout, terms of w = v(d) - v(rfout) and of v(rfout) (follower DC sweep)
  parameter real sf_w = 20m;
  parameter real sf_o = -3m;
  parameter real sf_ww = 0;
  parameter real sf_wo = 0;
  parameter real sf_oo = 0;
  parameter real sf_www = 0;
  parameter real sf_wwo = 0;
  parameter real sf_woo = 0;
  parameter real sf_ooo = 0;

  // follower: cubic charge of w; with a change to sf_www, the part of its IM3 at 2.44 GHz that its DC law misses (follower two-tone run)
  parameter real sf_www_c = 0;

  real vgs1, vgs3, vds1, vds3, i1, i3, u, v, w, o;

  analog begin
    // input network
    V(rfin, gate_coil) <+ lgate * ddt(I(rfin, gate_coil));
    I(gate_coil, g_ext) <+ V(gate_coil, g_ext) / rgate;
    I(g_ext, g) <+ cdc * ddt(V(g_ext, g));
    I(g, gnd) <+ V(g, gnd) / rb;
    I(g, ga) <+ cc * ddt(V(g, ga));
    I(ga, gnd) <+ V(ga, gnd) / rba;
    I(sa, s) <+ V(sa, s) / raux;
    V(s, source_coil) <+ lsource * ddt(I(s, source_coil));
    I(source_coil, gnd) <+ V(source_coil, gnd) / rsource;

    // M1 and the auxiliary, both returning through Ls
    vgs1 = V(g, s);
    vgs3 = V(ga, sa);
    vds1 = V(x, s);
    vds3 = V(x, sa);
    i1 = m1_g1 * vgs1 + m1_g2 * vgs1 * vgs1 + m1_g3 * vgs1 * vgs1 * vgs1
             + m1_d * vds1 + m1_gd * vgs1 * vds1 + m1_dd * vds1 * vds1
             + m1_ggd * vgs1 * vgs1 * vds1 + m1_gdd * vgs1 * vds1 * vds1 + m1_ddd * vds1 * vds1 * vds1;
    i3 = m3_g1 * vgs3 + m3_g2 * vgs3 * vgs3 + m3_g3 * vgs3 * vgs3 * vgs3
              + m3_d * vds3 + m3_gd * vgs3 * vds3 + m3_dd * vds3 * vds3
              + m3_ggd * vgs3 * vgs3 * vds3 + m3_gdd * vgs3 * vds3 * vds3 + m3_ddd * vds3 * vds3 * vds3;
    I(x, gnd) <+ i1 + i3 - ddt(cm1 * vgs1 + cm3 * vgs3);
    I(s, gnd) <+ -i1 + ddt(cm1 * vgs1);
    I(sa, gnd) <+ -i3 + ddt(cm3 * vgs3);
    I(g, s) <+ ddt(cgs1 * V(g, s) + 0.5 * cgs1_v * vgs1 * vgs1);
    I(g, x) <+ ddt(cgd1 * V(g, x) + 0.5 * cgd1_v * vgs1 * vgs1);
    I(ga, sa) <+ ddt(cgs3 * V(ga, sa) + 0.5 * cgs3_v * vgs3 * vgs3);
    I(ga, x) <+ ddt(cgd3 * V(ga, x) + 0.5 * cgd3_v * vgs3 * vgs3);

    // cascode node
    u = -V(x, gnd);
    v = V(d, gnd);
    I(d, x) <+ m2_u * u + m2_v * v + m2_uu * u * u + m2_uv * u * v + m2_vv * v * v
             + m2_uuu * u * u * u + m2_uuv * u * u * v + m2_uvv * u * v * v + m2_vvv * v * v * v;
    I(x, d) <+ cxd * ddt(V(x, d));

    // tank
    V(d, drain_coil) <+ ldrain * ddt(I(d, drain_coil));
    I(drain_coil, gnd) <+ V(drain_coil, gnd) / rdrain;
    I(d, gnd) <+ V(d, gnd) / rsh;

    // follower into the load
    w = V(d, rfout);
    o = V(rfout, gnd);
    I(gnd, rfout) <+ sf_w * w + sf_o * o + sf_ww * w * w + sf_wo * w * o + sf_oo * o * o
                   + sf_www * w * w * w + sf_wwo * w * w * o + sf_woo * w * o * o + sf_ooo * o * o * o
                   + ddt(sf_www_c * w * w * w);
    I(d, rfout) <+ cgs_sf * ddt(V(d, rfout));

    // node capacitances
    I(g_ext, gnd) <+ c_ext * ddt(V(g_ext, gnd));
    I(g, gnd) <+ ddt(c_g * V(g, gnd) + 0.5 * cg_v * vgs1 * vgs1);
    I(ga, gnd) <+ ddt(c_ga * V(ga, gnd) + 0.5 * cga_v * vgs3 * vgs3);
    I(s, gnd) <+ c_s * ddt(V(s, gnd));
    I(sa, gnd) <+ c_sa * ddt(V(sa, gnd));
    I(x, gnd) <+ c_x * ddt(V(x, gnd));
    I(d, gnd) <+ c_d * ddt(V(d, gnd));
    I(rfout, gnd) <+ c_out * ddt(V(rfout, gnd));
  end
endmodule
