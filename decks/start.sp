* {{ cell }} at {{ condition }}: {{ history }} start of {{ state }}
.include "{{ models }}"
.include "{{ netlist }}"
.include "{{ nodes }}"
.temp {{ temp }}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol={{ trtol }} abstol={{ abstol }}

vvdd VDD 0 pwl(0 {{ vdd }} 1 {{ vdd }})
vvss VSS 0 0
{%- for pin, volts in inputs.items() %}
v{{ pin | lower }} {{ pin }} 0 pwl(0 {{ volts }} 1 {{ volts }})
{%- endfor %}
xdut {{ ports | join(" ") }} {{ cell }}
cload {{ output }} 0 1f
.end
