"""Trimmed corner frequency, its drift and its shape"""
import trimsearch

SOURCE = """Vsp sp cmin dc 0 ac 0.5
Vsn sn cmin dc 0 ac 0.5 180"""

vdd, temp = trimsearch.point()

# Take the corner at 27 C first, so that a point at another temperature gives its drift
if abs(temp - 27) > 1e-6:
    # Each sweep is a plot of its own, so the 27 C corner is carried in a variable
    MEASURE = f"""option temp = 27
{trimsearch.corner("fc27")}
set fc27_value = "$&fc27"
option temp = {temp}
{trimsearch.corner("fc")}
let fc27 = $fc27_value"""
else:
    MEASURE = f"""{trimsearch.corner("fc")}
let fc27 = fc"""

MEASURE += f"""
let fc_khz = fc/1e3
let fc27_khz = fc27/1e3
let drift_pct = (fc/fc27 - 1)*100
print fc_khz fc27_khz drift_pct

* Shape against the optimum-L magnitude, normalised to the corner just measured
{trimsearch.include("shape.inc")}
print shape_pass_db shape_stop_db"""

# Bessel mode, first with the Legendre code still programmed, then trimmed in its own mode
MEASURE += f"""

* Bessel mode, on the nominal die only, since no Bessel row takes mismatch samples
if nominal_die gt 0
* Bessel corner with the Legendre code
alter Vmode dc = $&trim_level
{trimsearch.corner("legendre_code_fc")}
let bessel_legendre_code_fc_khz = legendre_code_fc/1e3
print bessel_legendre_code_fc_khz
{trimsearch.bessel_trim_lines(trimsearch.trim.load_table())}
* Bessel corner, shape and group delay with the Bessel code, on the corner's sweep
{trimsearch.corner("bessel_fc")}
let bessel_fc_khz = bessel_fc/1e3
{trimsearch.include("bessel.inc")}
let bessel_shape_pass_db = bessel_pass_db
let bessel_gd_var_pct = gd_var_pct
let bessel_gd0_ns = gd0_ns
if (bessel_pass_db lt 0) or (gd_var_pct lt 0)
  echo "bessel: no shape or group delay, pass $&bessel_pass_db dB, delay $&gd_var_pct %"
  quit 1
end
print bessel_fc_khz bessel_shape_pass_db bessel_gd_var_pct bessel_gd0_ns
end"""

# The kit's mismatch switch tells a mismatch sample from the nominal die
NOMINAL = ".csparam nominal_die = {1 - MC_MM_SWITCH}"

trimsearch.run("trimmed", SOURCE, MEASURE, extra=NOMINAL)
