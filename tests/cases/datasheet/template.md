# Small case

{{SIGNOFF_RUN}}

{{SUMMARY_TABLE}}

{{SPEC_TABLE}}

{{WAKE_TABLE}}

![layout](fig/layout.png)
