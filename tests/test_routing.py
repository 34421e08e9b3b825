# ------------------------------------------------------------------------------------------------
# test_routing.py: via stacks and the grid router on small cases
# ------------------------------------------------------------------------------------------------
import klayout.db as db
import pytest

from blueprint_cells import routing, tech
from blueprint_cells.channel import Description, Instance, choose_stacks, nearest_order
from blueprint_cells.tech import dbu

LANDING = (dbu(tech.PAD_X), dbu(tech.PAD_Y))


def new_grid(nx=20, ny=12):
    return routing.Grid(0, 0, nx, ny)


def stack_at(grid, i, j, dx=0, dy=0):
    """A stack dx, dy (dbu) off node i, j, its stub to that node."""
    x, y = grid.x0 + i * grid.pitch, grid.y0 + j * grid.pitch
    shapes = routing.stack_shapes(x + dx, y + dy, LANDING)
    half = dbu(routing.M4_W) // 2
    return routing.Stack(x + dx, y + dy, shapes, db.Box(x - half, y - half, x + half, y + half) + shapes["met4"][0], (i, j))


def wire(router, net, stacks):
    for stack in stacks:
        router.place_stack(net, stack)
    for stack in stacks:
        router.connect(net, stack)
    router.wired(net)


def column_wall(router, grid, i, rows, layers):
    x = grid.x0 + i * grid.pitch
    router.block(db.Box(x - 10, grid.y0 + rows[0] * grid.pitch, x + 10, grid.y0 + rows[1] * grid.pitch), layers)


# ---------------------------------------------------------------- router

def test_router_wires_around_a_wall():
    grid = new_grid()
    router = routing.Router(grid)
    column_wall(router, grid, 10, (0, 9), (0, 1))
    wire(router, "a", [stack_at(grid, 2, 2), stack_at(grid, 17, 2)])
    rows = {k // grid.nx for _, k in router.routes["a"].nodes}
    assert max(rows) >= 10  # over the wall's top
    assert router.routes["a"].length(grid) > 15 * grid.pitch / 1000


def test_router_without_a_path_names_the_net():
    grid = new_grid()
    router = routing.Router(grid)
    column_wall(router, grid, 10, (0, 11), (0, 1))
    with pytest.raises(routing.RoutingError, match="no path for net a") as caught:
        wire(router, "a", [stack_at(grid, 2, 2), stack_at(grid, 17, 2)])
    assert caught.value.net == "a"


def test_met5_keeps_the_next_grid_lines_free():
    """A wall on met4 only: the net hops it on met5, whose neighbours then refuse other nets."""
    grid = new_grid()
    router = routing.Router(grid)
    column_wall(router, grid, 10, (0, 11), (0,))
    wire(router, "a", [stack_at(grid, 2, 5), stack_at(grid, 17, 5)])
    top = [k for layer, k in router.routes["a"].nodes if layer == 1]
    assert top
    other = router.id("b")
    for k in top:
        j, i = divmod(k, grid.nx)
        assert not router.node_free(1, grid.index(i, j + 1), other)
        assert not router.node_free(1, grid.index(i + 1, j + 1), other)
        if j + 2 < grid.ny and all(layer == 0 or n // grid.nx <= j for layer, n in router.routes["a"].nodes):
            assert router.node_free(1, grid.index(i, j + 2), other)


def test_a_stack_keeps_its_way_out_until_its_net_is_wired():
    grid = new_grid()
    router = routing.Router(grid)
    router.place_stack("a", stack_at(grid, 5, 5))
    router.place_stack("a", stack_at(grid, 8, 5))
    beside = grid.index(6, 5)
    assert not router.node_free(0, beside, router.id("b")) and router.node_free(0, beside, router.id("a"))
    router.connect("a", router.routes["a"].stacks[0])
    router.connect("a", router.routes["a"].stacks[1])
    router.wired("a")
    assert router.node_free(0, grid.index(5, 7), router.id("b"))


def test_quiet_spine_is_crossed_but_not_run_along():
    grid = new_grid()
    router = routing.Router(grid)
    x = grid.x0 + 10 * grid.pitch
    spine = db.Box(x - 160, grid.y0, x + 160, grid.y0 + 11 * grid.pitch)
    router.quiet(spine, "s", dbu(1.2))
    wire(router, "a", [stack_at(grid, 2, 5), stack_at(grid, 17, 5)])  # across
    wire(router, "b", [stack_at(grid, 10, 1), stack_at(grid, 10, 10)])  # along, beside it
    # Wire edges stay 1.2 um from the spine's: met4 on the next column (1.24 um), met5 two over.
    along = [(layer, k % grid.nx) for layer, k, d in router.routes["b"].edges if d == 1]
    assert along and all(abs(i - 10) >= (1 if layer == 0 else 2) for layer, i in along)
    own = routing.Router(grid)
    own.quiet(spine, "s", dbu(1.2))
    wire(own, "s", [stack_at(grid, 10, 1), stack_at(grid, 10, 3)])  # its own net may
    assert any(k % grid.nx == 10 and d == 1 for _, k, d in own.routes["s"].edges)


def test_stack_clashing_with_a_placed_stack_refused():
    """Of another net or its own: two stacks of one net just apart would leave notches."""
    grid = new_grid()
    router = routing.Router(grid)
    placed = [("a", stack_at(grid, 5, 5))]
    router.place_stack("a", placed[0][1])
    for net in ("a", "b"):
        assert not router.stack_free(net, stack_at(grid, 7, 5, dx=-dbu(2.45)), placed)  # pads 0.25 um apart
        assert router.stack_free(net, stack_at(grid, 7, 5, dx=-dbu(2.4)), placed)  # 0.3 um, met4.2 and met3.2
    assert not router.stack_free("b", stack_at(grid, 5, 6, dy=dbu(0.4)), placed)  # on a way out of a's stack
    assert not router.stack_free("b", stack_at(grid, 5, 5), placed)  # its node


# ---------------------------------------------------------------- via stacks

def surroundings(other_met2=(), other_met3=(), met4=(), own_met1=None):
    region = lambda boxes: db.Region(list(boxes))
    return routing.Surroundings(
        own={"met1": region([own_met1 or db.Box(-160, -5000, 160, 5000)]), "met2": db.Region(), "met3": db.Region()},
        other={"met2": region(other_met2), "met3": region(other_met3)},
        cuts={"via1": db.Region(), "via2": db.Region(), "via3": db.Region()},
        capm=db.Region(), met4=region(met4))


@pytest.mark.parametrize("layer,keep,pad", [("met2", routing.M2_KEEP, tech.VIA2_PAD), ("met3", routing.M3_KEEP, routing.M3_ISLAND)])
def test_stack_keeps_its_spacing_to_other_nets_exactly(layer, keep, pad):
    shapes = routing.stack_shapes(0, 0, LANDING)
    edge = dbu(pad) // 2 + dbu(keep)
    at = lambda gap: [db.Box(edge + gap, -1000, edge + gap + 300, 1000)]
    assert routing.place_fits(shapes, surroundings(**{f"other_{layer}": at(0)}))
    assert not routing.place_fits(shapes, surroundings(**{f"other_{layer}": at(-5)}))


def test_stack_landing_off_its_spine_refused():
    shapes = routing.stack_shapes(0, 0, LANDING)
    assert routing.place_fits(shapes, surroundings(own_met1=db.Box(-160, -130, 160, 130)))
    assert not routing.place_fits(shapes, surroundings(own_met1=db.Box(-160, -125, 160, 130)))


def test_stub_keeps_off_block_met4_and_keepouts():
    stub = db.Box(-250, -250, 250, 1800)
    edge = 250 + dbu(routing.M4_KEEP)
    assert routing.stub_fits(stub, surroundings(met4=[db.Box(edge, 0, edge + 500, 500)]), [])
    assert not routing.stub_fits(stub, surroundings(met4=[db.Box(edge - 5, 0, edge + 500, 500)]), [])
    assert routing.stub_fits(stub, surroundings(), [db.Box(250, 0, 900, 900)])  # abutting
    assert not routing.stub_fits(stub, surroundings(), [db.Box(245, 0, 900, 900)])


def test_grid_nodes_around_a_point():
    grid = new_grid(4, 4)
    assert grid.around(grid.pitch, grid.pitch) == [(1, 1)]
    assert sorted(grid.around(grid.pitch + 5, grid.pitch + 5)) == [(1, 1), (1, 2), (2, 1), (2, 2)]
    assert sorted(grid.around(3 * grid.pitch + 5, 5)) == [(3, 0), (3, 1)]  # the grid's last column
    assert grid.nearest(-grid.pitch, 0) is None


# ---------------------------------------------------------------- choices

def two_pin_net():
    instances = {"x1": Instance("x1", "one", {"P": "n"}), "x2": Instance("x2", "two", {"P": "n"})}
    return Description(["n"], instances, {"n": [("x1", "P"), ("x2", "P")]})


@pytest.mark.parametrize("flip", [False, True])
def test_nearest_pair_of_stacks_chosen_in_either_order(flip):
    grid = new_grid()
    near, far = stack_at(grid, 6, 5), stack_at(grid, 1, 5)
    options = {("x1", "P"): [far, near][::-1 if flip else 1], ("x2", "P"): [stack_at(grid, 9, 5)]}
    chosen = choose_stacks(two_pin_net(), options, routing.Router(grid))
    assert chosen[("x1", "P")] is near


@pytest.mark.parametrize("flip", [False, True])
def test_tree_grows_to_the_nearest_stack_in_either_order(flip):
    grid = new_grid()
    first, near, far = stack_at(grid, 1, 1), stack_at(grid, 3, 1), stack_at(grid, 12, 1)
    rest = [near, far][::-1 if flip else 1]
    assert nearest_order([first] + rest) == [first, near, far]
