* {{ cell }} at {{ condition }}: idle operating point of {{ state }}
.include "{{ models }}"
.include "{{ netlist }}"
.include "{{ seeds }}"
.temp {{ temp }}
.option sparse {{ options }}

vvdd VDD 0 {{ vdd }}
vvss VSS 0 0
{%- for pin, volts in inputs.items() %}
v{{ pin | lower }} {{ pin }} 0 {{ volts }}
{%- endfor %}
xdut {{ ports | join(" ") }} {{ cell }}
{%- for net, rail in holders %}
rhold{{ loop.index }} {{ net }} {{ rail }} {{ "%g" | format(holder) }}
{%- endfor %}
.end
