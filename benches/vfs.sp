Reference ladder full-scale voltage at the 32 trim codes

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
.csparam supply = {vdd}
vref vrefsrc 0 1.2
rref vrefsrc vref 10

* TRIM INPUTS
vtrim0 trimsrc0 0 0
vtrim1 trimsrc1 0 0
vtrim2 trimsrc2 0 0
vtrim3 trimsrc3 0 0
vtrim4 trimsrc4 0 0
rtrim0 trimsrc0 trim0 1k
rtrim1 trimsrc1 trim1 1k
rtrim2 trimsrc2 trim2 1k
rtrim3 trimsrc3 trim3 1k
rtrim4 trimsrc4 trim4 1k

* LADDER WITH THE SCR-DAC LOAD
* The DAC takes (C_R + Cp/2)*V_FS from VH every clock and returns it into VL, which is I_FS.
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vh vl vcmx vcma vcmb ref_ladder
idach vh 0 dc 750n
idacl 0 vl dc 750n
iprobe 0 vcmx dc 0

.control
set num_threads=1
let vfs = vector(32)
let code = 0
while code < 32
  let rest = code
  let bit = 0
  while bit < 5
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let drive = level*supply
    alter vtrim{$&bit} dc = $&drive
    let bit = bit + 1
  end
  op
  let vfs[code] = v(vh) - v(vl)
  if code = 15
    let vcmx_v = v(vcmx)
    let ladder_current_ua = -i(vref)*1e6
    let tap_middle_v = (v(vh) + v(vl))/2
    let vh_open = v(vh)
    let vl_open = v(vl)
    print vcmx_v tap_middle_v ladder_current_ua
    set vcmx_open = "$&vcmx_v"
    set vh_open = "$&vh_open"
    set vl_open = "$&vl_open"
  end
  let code = code + 1
end

* CENTRE, SPAN AND STEPS
let vfs_centre_v = (vfs[15] + vfs[16])/2
let span_down_pct = 100*(vfs[0]/vfs_centre_v - 1)
let span_up_pct = 100*(vfs[31]/vfs_centre_v - 1)
let steps = 100*(vfs[1,31] - vfs[0,30])/vfs_centre_v
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
print step_max_pct step_min_pct span_down_pct span_up_pct vfs_centre_v

* SOURCE RESISTANCES AT CODE 15
alter vtrim4 dc = 0
alter vtrim3 dc = $&supply
alter vtrim2 dc = $&supply
alter vtrim1 dc = $&supply
alter vtrim0 dc = $&supply
alter idach dc = 1.75u
alter idacl dc = 1.75u
op
let vh_rout_ohm = ($vh_open - v(vh))/1u
let vl_rout_ohm = (v(vl) - $vl_open)/1u
print vh_rout_ohm vl_rout_ohm
alter idach dc = 750n
alter idacl dc = 750n
alter iprobe dc = 10u
op
let vcmx_rout_ohm = (v(vcmx) - $vcmx_open)/10u
print vcmx_rout_ohm
.endc
.end
