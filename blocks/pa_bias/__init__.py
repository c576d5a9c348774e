"""Block pa_bias (blocks/pa_bias/block.json)."""
