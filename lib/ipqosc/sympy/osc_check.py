#!/usr/bin/env python3
"""osc_check.py -- independent sympy re-derivation of the third-order MOS-C
quadrature oscillator of "MOS-C Based Electronically Tuneable Current/Voltage-Mode Third Order Quadrature Oscillator
and Biquadratic Filter Realization" (the MOS-C oscillator paper: Sect. III and IV) and of where its amplitude control acts (issue 14), from the conveyors' port equations and
nodal analysis of the loop. It shares no code with the Tcl tool.

Loop (the MOS-C oscillator paper, Sect. III, Fig. 5):
  stage 1, CCII+: y = Vo1 (the fed-back C5 node), x to R1, z into R2 || C2
  stage 2, CCII+: y = the R2||C2 node (V2), x to R3, z into R4 || C4 (= Vo2)
  integrator, CCII with inverting z: y = Vo2, x to R5, z into C5 (= Vo1)
Port equations of conveyor i (currents into the terminals):
  Iy = 0,  Vx = beta_i Vy + Rx Ix,  Iz = +alpha_i Ix (z+) or -alpha_i Ix (z-)
Each z node also sees the conveyor's output conductance Gz = 1/Rz.

Usage:
  osc_check.py                   derive and check every identity (exit 1 on a failure)
  osc_check.py --points FILE     also evaluate the numeric points of FILE (TSV with a
                                 header: name r1 r2 r3 r4 r5 c2 c4 c5 p p3 rz rx) and print
                                 one TSV line per point: name pcrit margin sigma f_grow f_osc
                                 vo2_vo1 ph_vo2_vo1 (rz = inf for an ideal z output)
"""
import sys
import sympy as sp

s = sp.symbols('s')
w = sp.symbols('omega', positive=True)
R1, R2, R3, R4, R5 = sp.symbols('R1:6', positive=True)
C2, C4, C5 = sp.symbols('C2 C4 C5', positive=True)
G1, G2, G3, G4, G5 = sp.symbols('G1:6', positive=True)
a1, a2, a3, b1, b2, b3 = sp.symbols('alpha1 alpha2 alpha3 beta1 beta2 beta3', positive=True)
Rx, Gz = sp.symbols('R_x G_z', nonnegative=True)

failures = []


def check(name, expr_is_zero):
    ok = sp.simplify(expr_is_zero) == 0
    print(("ok    " if ok else "FAIL  ") + name)
    if not ok:
        failures.append(name)
    return ok


def loop_matrix(alpha=(1, 1, 1), beta=(1, 1, 1), rx=0, gz=0):
    """Homogeneous nodal/port equations M x = 0 of the loop.
    Unknowns: V1 (Vo1), Vx1, Ix1, Iz1, V2, Vx2, Ix2, Iz2, V4 (Vo2), Vx3, Ix3, Iz3."""
    V1, Vx1, Ix1, Iz1, V2, Vx2, Ix2, Iz2, V4, Vx3, Ix3, Iz3 = sp.symbols(
        'V1 Vx1 Ix1 Iz1 V2 Vx2 Ix2 Iz2 V4 Vx3 Ix3 Iz3')
    unknowns = [V1, Vx1, Ix1, Iz1, V2, Vx2, Ix2, Iz2, V4, Vx3, Ix3, Iz3]
    eqs = [
        # stage 1: port equations; R1 from x to ground takes Vx1/R1 out of the x terminal
        sp.Eq(Vx1, beta[0] * V1 + rx * Ix1),
        sp.Eq(Ix1, -Vx1 / R1),
        sp.Eq(Iz1, alpha[0] * Ix1),
        # KCL at the V2 node: the current out of z1 (-Iz1) leaves through R2 || C2 || Rz
        sp.Eq(-Iz1, V2 * (1 / R2 + s * C2 + gz)),
        # stage 2
        sp.Eq(Vx2, beta[1] * V2 + rx * Ix2),
        sp.Eq(Ix2, -Vx2 / R3),
        sp.Eq(Iz2, alpha[1] * Ix2),
        sp.Eq(-Iz2, V4 * (1 / R4 + s * C4 + gz)),
        # integrator: inverting z into C5 || Rz, which is Vo1
        sp.Eq(Vx3, beta[2] * V4 + rx * Ix3),
        sp.Eq(Ix3, -Vx3 / R5),
        sp.Eq(Iz3, -alpha[2] * Ix3),
        sp.Eq(-Iz3, V1 * (s * C5 + gz)),
    ]
    M = sp.Matrix([[sp.diff(e.lhs - e.rhs, u) for u in unknowns] for e in eqs])
    return M, unknowns, eqs


def char_poly(**kw):
    """Monic characteristic polynomial in s of the loop (det M = 0)."""
    M, _, _ = loop_matrix(**kw)
    num = sp.numer(sp.together(M.det()))
    p = sp.Poly(sp.expand(num), s)
    return sp.Poly(sp.expand(p.as_expr() / p.LC()), s)


# ---- eq. (12): ideal conveyors
print("== eq. (12), (13), (14): ideal conveyors (alpha = beta = 1, Rx = 0, Rz = inf)")
P = char_poly()
G = {R1: 1 / G1, R2: 1 / G2, R3: 1 / G3, R4: 1 / G4, R5: 1 / G5}
eq12 = s**3 + s**2 * (C2 * G4 + C4 * G2) / (C2 * C4) + s * G2 * G4 / (C2 * C4) + G1 * G3 * G5 / (C2 * C4 * C5)
print("   characteristic polynomial:", sp.factor(P.as_expr().subs(G)))
check("eq. (12): s^3 + s^2 (C2G4+C4G2)/(C2C4) + s G2G4/(C2C4) + G1G3G5/(C2C4C5)", P.as_expr().subs(G) - eq12)

# s = j omega: the imaginary part fixes omega, the real part the condition
ev = sp.expand(eq12.subs(s, sp.I * w))
im_part, re_part = sp.im(ev), sp.re(ev)
w0sq = [x for x in sp.solve(sp.Eq(im_part / w, 0), w) if x != 0]
check("eq. (13): omega0 = 1/sqrt(R2 R4 C2 C4)", (w0sq[0] - 1 / sp.sqrt(R2 * R4 * C2 * C4)).subs({G2: 1 / R2, G4: 1 / R4}))
cond = sp.simplify(re_part.subs(w, w0sq[0]) * C2**2 * C4**2 * C5)
check("eq. (14): G1G3G5C2C4 = G2G4C5(C2G4+C4G2) on the boundary",
      sp.simplify(cond - (G1 * G3 * G5 * C2 * C4 - G2 * G4 * C5 * (C2 * G4 + C4 * G2))))
# Routh-Hurwitz for a cubic s^3 + c2 s^2 + c1 s + c0: growth iff c0 > c2 c1
c2_, c1_, c0_ = [eq12.as_poly(s).coeff_monomial(s**k) for k in (2, 1, 0)]
check("start-up (growth) iff G1G3G5C2C4 > G2G4C5(C2G4+C4G2)  (Routh: c0 > c2 c1)",
      sp.simplify((c0_ - c2_ * c1_) * C2**2 * C4**2 * C5 - (G1 * G3 * G5 * C2 * C4 - G2 * G4 * C5 * (C2 * G4 + C4 * G2))))

# ---- quadrature, eq. (17)
print("== eq. (17), (18): Vo2/Vo1 (Vo1 = the C5 node, the integrator's output; Vo2 = the R4||C4 node, its input)")
M, u, eqs = loop_matrix()
V1, V4 = u[0], u[8]
sol = sp.solve(eqs[8:], [u[9], u[10], u[11], V4], dict=True)[0]
ratio = sp.simplify(sol[V4] / V1)
print("   Vo2/Vo1 =", ratio)
check("eq. (17): Vo2/Vo1 = -s R5 C5 (the paper writes s R5 C5: same 90 degrees, Vo2 lags Vo1 here)", ratio + s * R5 * C5)
k = sp.symbols('k', positive=True)
R, C = sp.symbols('R C', positive=True)
mag = sp.Abs(ratio.subs({s: sp.I / (R * C), R5: R, C5: C / k}))
check("|Vo2/Vo1| = 1/k at omega0 for equal R and C5 = C/k", sp.simplify(mag - 1 / k))
cond_k = sp.simplify((G1 * G3 * G5 * C2 * C4 - G2 * G4 * C5 * (C2 * G4 + C4 * G2)).subs(
    {G1: 1 / R, G2: 1 / R, G3: 1 / R, G4: 1 / R, G5: 1 / R, C2: C, C4: C, C5: C / k}))
check("equal R, C2 = C4 = C, C5 = C/k: start-up iff k > 2 (k = 2 is the boundary)", sp.simplify(cond_k - C**2 * (k - 2) / (k * R**3)))

# ---- non-ideal, eq. (23), (25), (27)
print("== eq. (23), (25), (27): non-ideal alpha, beta")
Pn = char_poly(alpha=(a1, a2, a3), beta=(b1, b2, b3))
eq23 = eq12 - G1 * G3 * G5 / (C2 * C4 * C5) + a1 * a2 * a3 * b1 * b2 * b3 * G1 * G3 * G5 / (C2 * C4 * C5)
check("eq. (23): the constant term scales by alpha1 alpha2 alpha3 beta1 beta2 beta3", Pn.as_expr().subs(G) - eq23)
ev = sp.expand(eq23.subs(s, sp.I * w))
wn = [x for x in sp.solve(sp.Eq(sp.im(ev) / w, 0), w) if x != 0][0]
check("eq. (24): omega0 unchanged by alpha, beta", (wn - 1 / sp.sqrt(R2 * R4 * C2 * C4)).subs({G2: 1 / R2, G4: 1 / R4}))
cond_n = sp.simplify(sp.re(ev).subs(w, wn) * C2 * C4 * C5)
check("eq. (25): G2G4C5(C2G4+C4G2) = alpha1..3 beta1..3 G1G3G5C2C4 on the boundary",
      sp.simplify(cond_n - (a1 * a2 * a3 * b1 * b2 * b3 * G1 * G3 * G5 * C2 * C4 - G2 * G4 * C5 * (C2 * G4 + C4 * G2)) / (C2 * C4)))
M, u, eqs = loop_matrix(alpha=(a1, a2, a3), beta=(b1, b2, b3))
sol = sp.solve(eqs[8:], [u[9], u[10], u[11], u[8]], dict=True)[0]
ratio_n = sp.simplify(sol[u[8]] / u[0])
check("eq. (27): Vo2/Vo1 = -s R5 C5 / (alpha3 beta3)", ratio_n + s * R5 * C5 / (a3 * b3))

# ---- x-port resistance and z-output resistance
print("== x-port resistance Rx (in series with R1, R3, R5) and z-output conductance Gz = 1/Rz")
Px = char_poly(rx=Rx)
check("Rx: the loop equals the ideal one with R1, R3, R5 -> R + Rx",
      sp.simplify(Px.as_expr() - char_poly().as_expr().subs({R1: R1 + Rx, R3: R3 + Rx, R5: R5 + Rx})))
M, u, eqs = loop_matrix(gz=Gz)
sol = sp.solve(eqs[8:], [u[9], u[10], u[11], u[8]], dict=True)[0]
ratio_z = sp.simplify(sol[u[8]] / u[0])
check("Rz at C5: Vo2/Vo1 = -(s C5 + Gz) R5", ratio_z + (s * C5 + Gz) * R5)
# Vo2/Vo1 at j omega over the ideal -j omega C5 R5 is 1 - j Gz/(omega C5): the phase of Vo2/Vo1 is
# -90 - atan(1/(omega C5 Rz)) degrees, i.e. a quadrature error of atan(1/(omega0 C5 Rz))
q = sp.simplify(ratio_z.subs(s, sp.I * w) / (-sp.I * w * C5 * R5))
check("Rz at C5: Vo2/Vo1 = -j omega C5 R5 (1 - j/(omega C5 Rz)): quadrature error atan(1/(omega0 C5 Rz)), Vo2 lagging",
      sp.expand(q - (1 - sp.I * Gz / (w * C5))))
Pz = char_poly(gz=Gz)
ideal_z = (s * C5 + Gz) * (s * C2 + 1 / R2 + Gz) * (s * C4 + 1 / R4 + Gz) + 1 / (R1 * R3 * R5)
check("Rz everywhere: (sC5 + Gz)(sC2 + G2 + Gz)(sC4 + G4 + Gz) + G1G3G5 = 0",
      sp.simplify(Pz.as_expr() - sp.Poly(sp.expand(ideal_z), s).monic().as_expr()))


# ---- the amplitude control (issue 14): stage 1's current into R2 || C2 scaled by alpha = 1 - beta
print("== AGC (issue 14): stage 1's z current scaled by alpha (the steering takes beta of it)")
al = sp.symbols('alpha_agc', positive=True)
Pa = char_poly(alpha=(al, 1, 1))
check("AGC: only the constant term scales, s^3 + s^2 (C2G4+C4G2)/(C2C4) + s G2G4/(C2C4) + alpha G1G3G5/(C2C4C5)",
      Pa.as_expr().subs(G) - (eq12 - (1 - al) * G1 * G3 * G5 / (C2 * C4 * C5)))
ev = sp.expand(Pa.as_expr().subs(G).subs(s, sp.I * w))
wa = [x for x in sp.solve(sp.Eq(sp.im(ev) / w, 0), w) if x != 0][0]
check("AGC: the boundary frequency holds no alpha, omega0 = 1/sqrt(R2 R4 C2 C4) (f0 untouched)",
      sp.diff(wa, al) + (wa - 1 / sp.sqrt(R2 * R4 * C2 * C4)).subs({G2: 1 / R2, G4: 1 / R4}))
M, u, eqs = loop_matrix(alpha=(al, 1, 1))
sol = sp.solve(eqs[8:], [u[9], u[10], u[11], u[8]], dict=True)[0]
check("AGC: Vo2/Vo1 = -s R5 C5 whatever alpha (the quadrature untouched)", sp.simplify(sol[u[8]] / u[0]) + s * R5 * C5)


# ---- numeric points against the Tcl solver
def numeric(row):
    """Roots and figures of one component set (no conveyor pole)."""
    vals = {R1: row['r1'] + row['rx'], R2: row['r2'], R3: row['r3'] + row['rx'], R4: row['r4'],
            R5: row['r5'] + row['rx'], C2: row['c2'], C4: row['c4'], C5: row['c5']}
    gz = 0 if row['rz'] == float('inf') else 1 / row['rz']
    pp = row['p']
    den = sp.expand((s * C5 + gz) * (s * C2 + 1 / R2 + gz) * (s * C4 + 1 / R4 + gz))
    num = 1 / (R1 * R3 * R5)
    # Routh on the cubic: c3 s^3 + c2 s^2 + c1 s + (d0 + P n) with boundary c2 c1 = c3 c0
    d = sp.Poly(den.subs(vals), s)
    c3, c2, c1, d0 = [float(d.coeff_monomial(s**i)) for i in (3, 2, 1, 0)]
    n = float(num.subs(vals))
    pcrit = (c2 * c1 / c3 - d0) / n
    wn = 1 / (vals[R2] * vals[R4] * vals[C2] * vals[C4]) ** 0.5
    scaled = sp.Poly(sp.expand((den + pp * num).subs(vals).subs(s, s * wn)), s)
    roots = [complex(r) * wn for r in scaled.nroots(n=30)]
    cplx = sorted([r for r in roots if r.imag > 1e-9 * wn], key=lambda r: -r.real)
    dom = cplx[0]
    sc = sp.Poly(sp.expand((den + pcrit * num).subs(vals).subs(s, s * wn)), s)
    wosc = max(complex(r).imag for r in sc.nroots(n=30)) * wn
    h = complex(sp.N((-(sp.I * wosc * vals[C5] + gz) * (vals[R5]) / row['p3'])))
    import cmath, math
    return dict(pcrit=pcrit, margin=pp / pcrit - 1, sigma=dom.real, f_grow=dom.imag / (2 * math.pi),
                f_osc=wosc / (2 * math.pi), vo2_vo1=abs(h), ph_vo2_vo1=math.degrees(cmath.phase(h)))


if len(sys.argv) > 2 and sys.argv[1] == '--points':
    print("== numeric points of", sys.argv[2])
    cols = None
    out = []
    for line in open(sys.argv[2]):
        if not line.strip() or line.startswith('#'):
            continue
        f = line.rstrip('\n').split('\t')
        if cols is None:
            cols = f
            continue
        row = dict(zip(cols, f))
        name = row.pop('name')
        row = {k2: float(v) for k2, v in row.items()}
        r = numeric(row)
        print("POINT\t" + name + "\t" + "\t".join("%s=%.10g" % (k2, r[k2]) for k2 in
              ('pcrit', 'margin', 'sigma', 'f_grow', 'f_osc', 'vo2_vo1', 'ph_vo2_vo1')))

print("%d identities failed" % len(failures))
sys.exit(1 if failures else 0)
