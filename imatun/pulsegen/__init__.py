"""The UWB impulse generator: its sizing, benches, trim table and studies."""
