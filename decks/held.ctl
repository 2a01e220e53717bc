source {{ deck }}
tran {{ step }} {{ stop }} 0 {{ max_step }}
{%- for name, vector in currents.items() %}
meas tran {{ tag }}_{{ name }} avg {{ vector }} from={{ settled }} to={{ stop }}
{%- endfor %}
{%- for name, vector in nets.items() %}
let {{ tag }}_{{ name }} = {{ vector }}[length(time) - 1]
print {{ tag }}_{{ name }}
{%- endfor %}
wrnodev {{ solution }}
remcirc
destroy all
