"""Schematics of the residue stage, generated from design/residue_stage.toml."""
