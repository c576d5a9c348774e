"""Block pa_ab_load (blocks/pa_ab_load/block.json)."""
