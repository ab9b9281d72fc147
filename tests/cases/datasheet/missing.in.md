{{value loop.jitter_ps tt .2f}}
