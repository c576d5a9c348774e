"""Block pa_f1_load (blocks/pa_f1_load/block.json)."""
