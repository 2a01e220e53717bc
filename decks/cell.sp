* {{ cell }} at {{ condition }}: metherm characterisation session
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol={{ trtol }} abstol={{ abstol }}

vvdd VDD 0 pwl(0 0 {{ "%.15g" | format(rise) }} {{ vdd }})
vvss VSS 0 0
{%- for pin in inputs %}
v{{ pin | lower }} {{ pin }} 0 pwl(0 0 1 0)
{%- endfor %}
xdut {{ ports | join(" ") }} {{ cell }}
cload {{ output }} 0 1f
.end
