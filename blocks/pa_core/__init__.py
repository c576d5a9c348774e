"""Block pa_core (blocks/pa_core/block.json)."""
