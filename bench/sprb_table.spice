* Resistor bank code table, sprb alone at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/sprb.spice
.options num_threads=1 reltol=1e-6
.temp 27
.param vdd=1.8
.param vcm={vdd/2}

* test current into a, b held at vcm
itest 0 a dc 1u
vb b 0 {vcm}
vsup vdd 0 {vdd}

* trim pins
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vf4 f4 0 0
vf3 f3 0 0
vf2 f2 0 0
vf1 f1 0 0
vf0 f0 0 0
x1 a b c2 c1 c0 f4 f3 f2 f1 f0 vdd 0 sprb

.control
let level = 1.8
let code = 0

* Step the coarse word as a thermometer code, then the fine word in binary.
foreach coarse 0 1 2 3
  alter vc0 = 0
  alter vc1 = 0
  alter vc2 = 0
  if $coarse > 0
    alter vc0 = level
  end
  if $coarse > 1
    alter vc1 = level
  end
  if $coarse > 2
    alter vc2 = level
  end
  foreach b4 0 1
    alter vf4 = $b4 * level
    foreach b3 0 1
      alter vf3 = $b3 * level
      foreach b2 0 1
        alter vf2 = $b2 * level
        foreach b1 0 1
          alter vf1 = $b1 * level
          foreach b0 0 1
            alter vf0 = $b0 * level
            let ohms = 0
            op
            let ohms = (v(a) - v(b)) / 1e-6
            echo "row $&code $&ohms"
            destroy all
            let code = code + 1
          end
        end
      end
    end
  end
end
.endc
.end
