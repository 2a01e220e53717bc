* {{ cell }} at {{ condition }}: internal energy, second simulation over a long window
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}
.option klu method=gear reltol=1e-3 trtol=0.15 abstol=1e-10 chgtol=1e-16

vvss VSS 0 0
{%- for pin, points in sources.items() %}
v{{ pin | lower }} {{ pin }} 0 pwl( {{ points }} )
{%- endfor %}
xdut {{ ports | join(" ") }} {{ cell }}
cload {{ output }} 0 {{ "%.6g" | format(load) }}

.control
tran {{ "%.4g" | format(step) }} {{ "%.6g" | format(end + (end - watch) / 100) }} 0 {{ "%.4g" | format(limit) }}
meas tran charge integ i(vvdd) from={{ "%.6g" | format(watch) }} to={{ "%.6g" | format(end) }}
meas tran quiescent avg i(vvdd) from={{ "%.6g" | format(quiet) }} to={{ "%.6g" | format(end) }}
meas tran start find v({{ output | lower }}) at={{ "%.6g" | format(watch) }}
meas tran final find v({{ output | lower }}) at={{ "%.6g" | format(end) }}
quit
.endc
.end
