source {{ deck }}
op
{%- for name, vector in vectors.items() %}
let {{ tag }}_{{ name }} = {{ vector }}
print {{ tag }}_{{ name }}
{%- endfor %}
wrnodev {{ solution }}
remcirc
destroy all
