{% include "_stimulus.ctl" %}
wrnodev {{ nodes }}
destroy all
