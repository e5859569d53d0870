"""Sarco: SKY130 standard cells from stick sources, compacted onto row templates."""
