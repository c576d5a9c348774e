"""Block pa_ab (blocks/pa_ab/block.json)."""
