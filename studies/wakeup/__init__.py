from .region import Region, RegionError, build_region, hand_check
