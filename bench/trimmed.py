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

trimsearch.run("trimmed", SOURCE, MEASURE)
