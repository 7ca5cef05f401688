"""Layout-aware sizer for SKY130 analog blocks."""
