pfd block bench: dead zone in ring periods, far flag, charge at 1 T

.param tring=312.5p         ; ring period at 3.2 GHz
.param tcyc=10n             ; reference period
.param tedge=5n             ; div rising edge within each cycle
.param thigh=5n
.param win_offset=0         ; window centre minus div edge, from div32

* SUPPLIES AND PUMP BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
iib vcc ib dc 50u
vpre vpre 0 dc 1.2
vtun vtune 0 dc 1.25

* DEVICES
xpfd vddp 0 ref div win en clr up dn far pfd
xfcp vcc vdd 0 ib up dn en pre vpre vtune fcp
vpre_off pre 0 dc 0

* DIV AND WINDOW
* Both come from cml2cmos on the real chip, so both see 50 ohm and 50 ps edges.
vdivx divx 0 pulse(0 {vdd} {tedge-25p} 50p 50p {thigh-50p} {tcyc})
rdiv divx div 50
vwinx winx 0 pulse(0 {vdd} {tedge-0.75*tring+win_offset-25p} 50p 50p {1.5*tring-50p} {tcyc})
rwin winx win 50

* REFERENCE
* Three warm-up cycles at zero offset, then two cycles per offset, the first
* at the offset and the second at zero so that the pump's mirror can settle.
* Offsets in ring periods: -1.5 -1.3 -1.1 -1 -0.95 -0.9 -0.85 -0.8 -0.75 -0.7 -0.65 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1 1.1 1.3 1.5
* en falls at the start of the next pair, and the last pair repeats the
* first offset with en low.
vrefx refx 0 pwl(0 0
+ {0*tcyc+tedge+(0.0)*tring-25p} 0 {0*tcyc+tedge+(0.0)*tring+25p} {vdd} {0*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {0*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {1*tcyc+tedge+(0.0)*tring-25p} 0 {1*tcyc+tedge+(0.0)*tring+25p} {vdd} {1*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {1*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {2*tcyc+tedge+(0.0)*tring-25p} 0 {2*tcyc+tedge+(0.0)*tring+25p} {vdd} {2*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {2*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {3*tcyc+tedge+(-1.5)*tring-25p} 0 {3*tcyc+tedge+(-1.5)*tring+25p} {vdd} {3*tcyc+tedge+(-1.5)*tring+thigh-25p} {vdd} {3*tcyc+tedge+(-1.5)*tring+thigh+25p} 0
+ {4*tcyc+tedge+(0.0)*tring-25p} 0 {4*tcyc+tedge+(0.0)*tring+25p} {vdd} {4*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {4*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {5*tcyc+tedge+(-1.3)*tring-25p} 0 {5*tcyc+tedge+(-1.3)*tring+25p} {vdd} {5*tcyc+tedge+(-1.3)*tring+thigh-25p} {vdd} {5*tcyc+tedge+(-1.3)*tring+thigh+25p} 0
+ {6*tcyc+tedge+(0.0)*tring-25p} 0 {6*tcyc+tedge+(0.0)*tring+25p} {vdd} {6*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {6*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {7*tcyc+tedge+(-1.1)*tring-25p} 0 {7*tcyc+tedge+(-1.1)*tring+25p} {vdd} {7*tcyc+tedge+(-1.1)*tring+thigh-25p} {vdd} {7*tcyc+tedge+(-1.1)*tring+thigh+25p} 0
+ {8*tcyc+tedge+(0.0)*tring-25p} 0 {8*tcyc+tedge+(0.0)*tring+25p} {vdd} {8*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {8*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {9*tcyc+tedge+(-1.0)*tring-25p} 0 {9*tcyc+tedge+(-1.0)*tring+25p} {vdd} {9*tcyc+tedge+(-1.0)*tring+thigh-25p} {vdd} {9*tcyc+tedge+(-1.0)*tring+thigh+25p} 0
+ {10*tcyc+tedge+(0.0)*tring-25p} 0 {10*tcyc+tedge+(0.0)*tring+25p} {vdd} {10*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {10*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {11*tcyc+tedge+(-0.95)*tring-25p} 0 {11*tcyc+tedge+(-0.95)*tring+25p} {vdd} {11*tcyc+tedge+(-0.95)*tring+thigh-25p} {vdd} {11*tcyc+tedge+(-0.95)*tring+thigh+25p} 0
+ {12*tcyc+tedge+(0.0)*tring-25p} 0 {12*tcyc+tedge+(0.0)*tring+25p} {vdd} {12*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {12*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {13*tcyc+tedge+(-0.9)*tring-25p} 0 {13*tcyc+tedge+(-0.9)*tring+25p} {vdd} {13*tcyc+tedge+(-0.9)*tring+thigh-25p} {vdd} {13*tcyc+tedge+(-0.9)*tring+thigh+25p} 0
+ {14*tcyc+tedge+(0.0)*tring-25p} 0 {14*tcyc+tedge+(0.0)*tring+25p} {vdd} {14*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {14*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {15*tcyc+tedge+(-0.85)*tring-25p} 0 {15*tcyc+tedge+(-0.85)*tring+25p} {vdd} {15*tcyc+tedge+(-0.85)*tring+thigh-25p} {vdd} {15*tcyc+tedge+(-0.85)*tring+thigh+25p} 0
+ {16*tcyc+tedge+(0.0)*tring-25p} 0 {16*tcyc+tedge+(0.0)*tring+25p} {vdd} {16*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {16*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {17*tcyc+tedge+(-0.8)*tring-25p} 0 {17*tcyc+tedge+(-0.8)*tring+25p} {vdd} {17*tcyc+tedge+(-0.8)*tring+thigh-25p} {vdd} {17*tcyc+tedge+(-0.8)*tring+thigh+25p} 0
+ {18*tcyc+tedge+(0.0)*tring-25p} 0 {18*tcyc+tedge+(0.0)*tring+25p} {vdd} {18*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {18*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {19*tcyc+tedge+(-0.75)*tring-25p} 0 {19*tcyc+tedge+(-0.75)*tring+25p} {vdd} {19*tcyc+tedge+(-0.75)*tring+thigh-25p} {vdd} {19*tcyc+tedge+(-0.75)*tring+thigh+25p} 0
+ {20*tcyc+tedge+(0.0)*tring-25p} 0 {20*tcyc+tedge+(0.0)*tring+25p} {vdd} {20*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {20*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {21*tcyc+tedge+(-0.7)*tring-25p} 0 {21*tcyc+tedge+(-0.7)*tring+25p} {vdd} {21*tcyc+tedge+(-0.7)*tring+thigh-25p} {vdd} {21*tcyc+tedge+(-0.7)*tring+thigh+25p} 0
+ {22*tcyc+tedge+(0.0)*tring-25p} 0 {22*tcyc+tedge+(0.0)*tring+25p} {vdd} {22*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {22*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {23*tcyc+tedge+(-0.65)*tring-25p} 0 {23*tcyc+tedge+(-0.65)*tring+25p} {vdd} {23*tcyc+tedge+(-0.65)*tring+thigh-25p} {vdd} {23*tcyc+tedge+(-0.65)*tring+thigh+25p} 0
+ {24*tcyc+tedge+(0.0)*tring-25p} 0 {24*tcyc+tedge+(0.0)*tring+25p} {vdd} {24*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {24*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {25*tcyc+tedge+(-0.6)*tring-25p} 0 {25*tcyc+tedge+(-0.6)*tring+25p} {vdd} {25*tcyc+tedge+(-0.6)*tring+thigh-25p} {vdd} {25*tcyc+tedge+(-0.6)*tring+thigh+25p} 0
+ {26*tcyc+tedge+(0.0)*tring-25p} 0 {26*tcyc+tedge+(0.0)*tring+25p} {vdd} {26*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {26*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {27*tcyc+tedge+(-0.4)*tring-25p} 0 {27*tcyc+tedge+(-0.4)*tring+25p} {vdd} {27*tcyc+tedge+(-0.4)*tring+thigh-25p} {vdd} {27*tcyc+tedge+(-0.4)*tring+thigh+25p} 0
+ {28*tcyc+tedge+(0.0)*tring-25p} 0 {28*tcyc+tedge+(0.0)*tring+25p} {vdd} {28*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {28*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {29*tcyc+tedge+(-0.2)*tring-25p} 0 {29*tcyc+tedge+(-0.2)*tring+25p} {vdd} {29*tcyc+tedge+(-0.2)*tring+thigh-25p} {vdd} {29*tcyc+tedge+(-0.2)*tring+thigh+25p} 0
+ {30*tcyc+tedge+(0.0)*tring-25p} 0 {30*tcyc+tedge+(0.0)*tring+25p} {vdd} {30*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {30*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {31*tcyc+tedge+(0)*tring-25p} 0 {31*tcyc+tedge+(0)*tring+25p} {vdd} {31*tcyc+tedge+(0)*tring+thigh-25p} {vdd} {31*tcyc+tedge+(0)*tring+thigh+25p} 0
+ {32*tcyc+tedge+(0.0)*tring-25p} 0 {32*tcyc+tedge+(0.0)*tring+25p} {vdd} {32*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {32*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {33*tcyc+tedge+(0.2)*tring-25p} 0 {33*tcyc+tedge+(0.2)*tring+25p} {vdd} {33*tcyc+tedge+(0.2)*tring+thigh-25p} {vdd} {33*tcyc+tedge+(0.2)*tring+thigh+25p} 0
+ {34*tcyc+tedge+(0.0)*tring-25p} 0 {34*tcyc+tedge+(0.0)*tring+25p} {vdd} {34*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {34*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {35*tcyc+tedge+(0.4)*tring-25p} 0 {35*tcyc+tedge+(0.4)*tring+25p} {vdd} {35*tcyc+tedge+(0.4)*tring+thigh-25p} {vdd} {35*tcyc+tedge+(0.4)*tring+thigh+25p} 0
+ {36*tcyc+tedge+(0.0)*tring-25p} 0 {36*tcyc+tedge+(0.0)*tring+25p} {vdd} {36*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {36*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {37*tcyc+tedge+(0.6)*tring-25p} 0 {37*tcyc+tedge+(0.6)*tring+25p} {vdd} {37*tcyc+tedge+(0.6)*tring+thigh-25p} {vdd} {37*tcyc+tedge+(0.6)*tring+thigh+25p} 0
+ {38*tcyc+tedge+(0.0)*tring-25p} 0 {38*tcyc+tedge+(0.0)*tring+25p} {vdd} {38*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {38*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {39*tcyc+tedge+(0.65)*tring-25p} 0 {39*tcyc+tedge+(0.65)*tring+25p} {vdd} {39*tcyc+tedge+(0.65)*tring+thigh-25p} {vdd} {39*tcyc+tedge+(0.65)*tring+thigh+25p} 0
+ {40*tcyc+tedge+(0.0)*tring-25p} 0 {40*tcyc+tedge+(0.0)*tring+25p} {vdd} {40*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {40*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {41*tcyc+tedge+(0.7)*tring-25p} 0 {41*tcyc+tedge+(0.7)*tring+25p} {vdd} {41*tcyc+tedge+(0.7)*tring+thigh-25p} {vdd} {41*tcyc+tedge+(0.7)*tring+thigh+25p} 0
+ {42*tcyc+tedge+(0.0)*tring-25p} 0 {42*tcyc+tedge+(0.0)*tring+25p} {vdd} {42*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {42*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {43*tcyc+tedge+(0.75)*tring-25p} 0 {43*tcyc+tedge+(0.75)*tring+25p} {vdd} {43*tcyc+tedge+(0.75)*tring+thigh-25p} {vdd} {43*tcyc+tedge+(0.75)*tring+thigh+25p} 0
+ {44*tcyc+tedge+(0.0)*tring-25p} 0 {44*tcyc+tedge+(0.0)*tring+25p} {vdd} {44*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {44*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {45*tcyc+tedge+(0.8)*tring-25p} 0 {45*tcyc+tedge+(0.8)*tring+25p} {vdd} {45*tcyc+tedge+(0.8)*tring+thigh-25p} {vdd} {45*tcyc+tedge+(0.8)*tring+thigh+25p} 0
+ {46*tcyc+tedge+(0.0)*tring-25p} 0 {46*tcyc+tedge+(0.0)*tring+25p} {vdd} {46*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {46*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {47*tcyc+tedge+(0.85)*tring-25p} 0 {47*tcyc+tedge+(0.85)*tring+25p} {vdd} {47*tcyc+tedge+(0.85)*tring+thigh-25p} {vdd} {47*tcyc+tedge+(0.85)*tring+thigh+25p} 0
+ {48*tcyc+tedge+(0.0)*tring-25p} 0 {48*tcyc+tedge+(0.0)*tring+25p} {vdd} {48*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {48*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {49*tcyc+tedge+(0.9)*tring-25p} 0 {49*tcyc+tedge+(0.9)*tring+25p} {vdd} {49*tcyc+tedge+(0.9)*tring+thigh-25p} {vdd} {49*tcyc+tedge+(0.9)*tring+thigh+25p} 0
+ {50*tcyc+tedge+(0.0)*tring-25p} 0 {50*tcyc+tedge+(0.0)*tring+25p} {vdd} {50*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {50*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {51*tcyc+tedge+(0.95)*tring-25p} 0 {51*tcyc+tedge+(0.95)*tring+25p} {vdd} {51*tcyc+tedge+(0.95)*tring+thigh-25p} {vdd} {51*tcyc+tedge+(0.95)*tring+thigh+25p} 0
+ {52*tcyc+tedge+(0.0)*tring-25p} 0 {52*tcyc+tedge+(0.0)*tring+25p} {vdd} {52*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {52*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {53*tcyc+tedge+(1.0)*tring-25p} 0 {53*tcyc+tedge+(1.0)*tring+25p} {vdd} {53*tcyc+tedge+(1.0)*tring+thigh-25p} {vdd} {53*tcyc+tedge+(1.0)*tring+thigh+25p} 0
+ {54*tcyc+tedge+(0.0)*tring-25p} 0 {54*tcyc+tedge+(0.0)*tring+25p} {vdd} {54*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {54*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {55*tcyc+tedge+(1.1)*tring-25p} 0 {55*tcyc+tedge+(1.1)*tring+25p} {vdd} {55*tcyc+tedge+(1.1)*tring+thigh-25p} {vdd} {55*tcyc+tedge+(1.1)*tring+thigh+25p} 0
+ {56*tcyc+tedge+(0.0)*tring-25p} 0 {56*tcyc+tedge+(0.0)*tring+25p} {vdd} {56*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {56*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {57*tcyc+tedge+(1.3)*tring-25p} 0 {57*tcyc+tedge+(1.3)*tring+25p} {vdd} {57*tcyc+tedge+(1.3)*tring+thigh-25p} {vdd} {57*tcyc+tedge+(1.3)*tring+thigh+25p} 0
+ {58*tcyc+tedge+(0.0)*tring-25p} 0 {58*tcyc+tedge+(0.0)*tring+25p} {vdd} {58*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {58*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {59*tcyc+tedge+(1.5)*tring-25p} 0 {59*tcyc+tedge+(1.5)*tring+25p} {vdd} {59*tcyc+tedge+(1.5)*tring+thigh-25p} {vdd} {59*tcyc+tedge+(1.5)*tring+thigh+25p} 0
+ {60*tcyc+tedge+(0.0)*tring-25p} 0 {60*tcyc+tedge+(0.0)*tring+25p} {vdd} {60*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {60*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {61*tcyc+tedge+(0)*tring-25p} 0 {61*tcyc+tedge+(0)*tring+25p} {vdd} {61*tcyc+tedge+(0)*tring+thigh-25p} {vdd} {61*tcyc+tedge+(0)*tring+thigh+25p} 0
+ {62*tcyc+tedge+(0.0)*tring-25p} 0 {62*tcyc+tedge+(0.0)*tring+25p} {vdd} {62*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {62*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ {63*tcyc+tedge+(-1.5)*tring-25p} 0 {63*tcyc+tedge+(-1.5)*tring+25p} {vdd} {63*tcyc+tedge+(-1.5)*tring+thigh-25p} {vdd} {63*tcyc+tedge+(-1.5)*tring+thigh+25p} 0
+ {64*tcyc+tedge+(0.0)*tring-25p} 0 {64*tcyc+tedge+(0.0)*tring+25p} {vdd} {64*tcyc+tedge+(0.0)*tring+thigh-25p} {vdd} {64*tcyc+tedge+(0.0)*tring+thigh+25p} 0
+ )
rref refx ref 50

* CONTROL
* en is high from the start, so the pump's mirror begins awake. The warm-up
* cycles bring the edge stages out of whatever state the operating point chose.
vclrx clrx 0 pulse(0 {vdd} 0.5n 50p 50p 2n {tcyc})
rclr clrx clr 50
venx enx 0 pwl(0 {vdd} {61*tcyc} {vdd} {61*tcyc+50p} 0)
ren enx en 50

.options method=trap reltol=1e-4

.control
set noaskquit
tran 1p 650n 0 10p

* PER-CYCLE CHARGE AND FLAG
compose shifted values 0 0.2 0.4 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 1.1 1.3 1.5 1.7 1.9 2.1 2.15 2.2 2.25 2.3 2.35 2.4 2.45 2.5 2.6 2.8 3 1.5 0
let offs = shifted - 1.5
let n = length(offs)
let q = vector(n)
let f = vector(n)
let k = 0
while k < n
  let t1 = (2*k + 3)*10n
  let t2 = t1 + 20n
  let t3 = t1 + 9.5n
  meas tran qc integ i(vtun) from=$&t1 to=$&t2
  meas tran fl find v(far) at=$&t3
  let q[k] = qc*1e15
  let f[k] = fl
  let k = k + 1
end
print offs q f

* DEAD ZONE EDGES
* Interpolated where the charge per pair crosses 1 fC.
let thr = 1
let k = 1
while abs(q[k]) > thr
  let k = k + 1
end
let lo = offs[k-1] + (abs(q[k-1]) - thr)*(offs[k] - offs[k-1])/(abs(q[k-1]) - abs(q[k]))
let k = n - 3
while abs(q[k]) > thr
  let k = k - 1
end
let hi = offs[k+1] + (abs(q[k+1]) - thr)*(offs[k] - offs[k+1])/(abs(q[k+1]) - abs(q[k]))
echo "deadzone_lo_t = $&lo"
echo "deadzone_hi_t = $&hi"

* FAR FLAG
* far_inside counts cycles inside +-0.6 T that set far; far_missed counts
* cycles that pumped more than 5 fC without setting it.
let vhalf = 0.6
let inside = 0
let missed = 0
let k = 0
while k < n - 2
  if abs(offs[k]) <= 0.6
    if f[k] > vhalf
      let inside = inside + 1
    end
  end
  if abs(q[k]) > 5
    if f[k] < vhalf
      let missed = missed + 1
    end
  end
  let k = k + 1
end
echo "far_inside = $&inside"
echo "far_missed = $&missed"

* innermost offsets that still set far
let k = 0
while f[k] > vhalf
  let k = k + 1
end
let farlo = offs[k-1]
let k = n - 3
while f[k] > vhalf
  let k = k - 1
end
let farhi = offs[k+1]
echo "far_lo_t = $&farlo"
echo "far_hi_t = $&farhi"

* CHARGE AT 1 T AND WITH EN LOW
let qup = q[3]
let qdn = -q[25]
let qmean = (qup + qdn)/2
echo "q_up_at_1t_fc = $&qup"
echo "q_dn_at_1t_fc = $&qdn"
echo "up_dn_charge_fc_at_1t = $&qmean"
let qoff = abs(q[n-1])
echo "q_en_low_fc = $&qoff"

* POWER OF THE PFD
meas tran ipfd avg i(vddp) from=30n to=610n
let pfd_uw = -ipfd*v(vddp)[0]*1e6
echo "pfd_power_uw = $&pfd_uw"
.endc

.end
