"""Block pa_in (blocks/pa_in/block.json)."""
