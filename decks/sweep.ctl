{% include "_stimulus.ctl" %}
{%- for start, end in windows %}
meas tran {{ tag }}_charge{{ loop.index0 }} integ i(vvdd) from={{ start }} to={{ end }}
{%- endfor %}
meas tran {{ tag }}_lowest min v({{ output | lower }}) from={{ watch }} to={{ stop }}
meas tran {{ tag }}_highest max v({{ output | lower }}) from={{ watch }} to={{ stop }}
destroy all
