{%- for pin, points in sources.items() %}
alter @v{{ pin | lower }}[pwl] = [ {{ points }} ]
{%- endfor %}
alter cload = {{ load }}
tran {{ step }} {{ end }} 0 {{ max_step }}
