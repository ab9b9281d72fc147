Locked at tt: {{value loop.locked tt .0f}}, spur {{spread loop.spur_dbc .1f}} dBc, from the {{run}}.

{{sizing}}

{{results}}
