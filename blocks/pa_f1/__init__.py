"""Block pa_f1 (blocks/pa_f1/block.json)."""
