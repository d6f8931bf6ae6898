from carrel.devices.mos import DeviceError

__all__ = ["DeviceError"]
