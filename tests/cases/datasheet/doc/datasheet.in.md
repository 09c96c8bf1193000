# demo datasheet (made-up template for the datasheet tests)

Gain is at least {{worst demo gain}}, {{figure demo gain tt}} at tt, on {{area demo_stage}}.

{{corners}}

{{crossings}}

{{runs}}

{{characteristics}}

{{mismatch}}

{{stretch}}

![curve](plots/demo_curve.png)

{{layout}}

{{extraction}}

{{model_parameters}}

{{model_accuracy}}

{{model_records}}

{{mismatch_300}}

{{faults}}

{{verdicts}}

{{pending}}
