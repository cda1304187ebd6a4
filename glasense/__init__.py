"""glasense sense-amplifier column tools."""
