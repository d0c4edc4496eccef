import devices

def draw(layout:
    return devices.new_layout(
